amaf range_powerup: first range edge 5 ms after a power-up in full range, Vcal held
.include circuits/amaf_ladder.spice
.include circuits/amaf_tune.spice
.include circuits/amaf.spice
.param vcal=1.625 vref=0.5

* FILTER
Xdut vin vref vcal range outp outn vdd 0 amaf
XCLp outp 0 cap_cmim w=36.46u l=36.46u m=1
XCLn outn 0 cap_cmim w=36.46u l=36.46u m=1

* SOURCES
* The input sits at vref, so that the 5 ms before the edge can be taken in long steps. The
* common mode does not depend on the signal.
Vsup vdd 0 PWL(0 0 2u {vdd})
Vsig sig 0 DC {vref}
Rsig sig vin 75
Vref refsrc 0 {vref}
Rref refsrc vref 75
Vcal calsrc 0 {vcal}
Rcal calsrc vcal 1k
* full range from the power-up, half range from 5 ms
Vrange rangesrc 0 PWL(0 0 5m 0 5.000005m {vdd})
Rrange rangesrc range 1k
* Backward Euler, as in the ramp benches: with Gear's second order the run at tt stopped 5.5 us
* into the power-up with "timestep too small" at xbias.vbn.
.options method=gear reltol=1e-4 maxord=1

.control
save outp outn xdut.xladder.bc1p xdut.xladder.bc3p xdut.xladder.bc5p
tran 10n 5.006m 4.99m 0.5u
wrdata range_powerup_out.txt v(outp) v(outn)
wrdata range_powerup_plates.txt v(xdut.xladder.bc1p) v(xdut.xladder.bc3p) v(xdut.xladder.bc5p)
.endc
.end
