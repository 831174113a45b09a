amaf range: output common mode after range edges, 1 MHz tone, Vcal held
.include circuits/amaf_ladder.spice
.include circuits/amaf_tune.spice
.include circuits/amaf.spice
.param vcal=1.625 vref=0.5

* FILTER
* Vcal sits at the typical trim point, because the common mode does not depend on the cutoff.
Xdut vin vref vcal range outp outn vdd 0 amaf
XCLp outp 0 cap_cmim w=36.46u l=36.46u m=1
XCLn outn 0 cap_cmim w=36.46u l=36.46u m=1

* SOURCES
* The supply ramps from zero, so the run needs no whole-filter operating point. With a 1 us ramp
* the run stopped at ff_cold with "timestep too small" in the bias core's bipolars at 2.1 us.
Vsup vdd 0 PWL(0 0 2u {vdd})
* 1 Vpp video tone around vref
Vsig sig 0 SIN({vref} 0.5 1e6)
Rsig sig vin 75
Vref refsrc 0 {vref}
Rref refsrc vref 75
Vcal calsrc 0 {vcal}
Rcal calsrc vcal 1k
* Half range from the power-up, so that the bottom plates start at vss. Full range from 20 us,
* half range again from 24 us; the bandgap core still moves vcm by 10 mV at 12 us at ss_hot.
Vrange rangesrc 0 PWL(0 0 2u {vdd} 20u {vdd} 20.005u 0 24u 0 24.005u {vdd})
Rrange rangesrc range 1k
* Sparse rather than KLU: under KLU the power-up at tt stopped 0.52 us in with "timestep too
* small" at xbias.vbn.
.options method=gear reltol=1e-4 sparse

.control
save outp outn
tran 10n 28u 0 10n
wrdata range_out.txt v(outp) v(outn)
.endc
.end
