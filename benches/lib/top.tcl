# WHOLE-FILTER FIXTURE
# 75 ohm video source and reference, Vcal through 1 kohm, converter sampling capacitors of 2 pF
# on each side. The device under test comes first, so that every deck of one sample draws the
# same mismatch.
proc amaf::bench::top {vcal range {extra {}} {supply {DC {vdd}}} {signal {DC {vref} AC 1}} {tones {Vtone tone 0 DC 0}}} {
    return [string map [list @VCAL@ $vcal @RANGE@ $range @EXTRA@ $extra @SUPPLY@ $supply @SIGNAL@ $signal @TONES@ $tones] {
.param vcal=@VCAL@ range=@RANGE@ vref=0.5
Xdut vin vref vcal range outp outn vdd 0 amaf
XCLp outp 0 cap_cmim w=36.46u l=36.46u m=1
XCLn outn 0 cap_cmim w=36.46u l=36.46u m=1
Vsup vdd 0 @SUPPLY@
Vsig sig tone @SIGNAL@
@TONES@
Rsig sig vin 75
Vref refsrc 0 {vref}
Rref refsrc vref 75
Vcal calsrc 0 {vcal}
Rcal calsrc vcal 1k
Vrange rangesrc 0 {range*vdd}
Rrange rangesrc range 1k
@EXTRA@
* Newton needs more than the default 100 iterations from a power-up that is still creeping.
.options method=gear reltol=1e-4 itl1=1000
}]
}
