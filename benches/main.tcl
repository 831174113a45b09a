# Trims at 3.3 V and 27 C, then powers the whole filter up at the corner with Vcal held and the
# tuning interface live, and measures three tones of equal amplitude once the part has settled.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib filter.tcl]
source [file join $here .. scripts trim.tcl]
source [file join $here lib measure.tcl]

cd [amaf::bench::workdir]

# TIMING
# The supply ramps in 1 us from zero. The part must settle within 18 us of the ramp (the
# main_settle row), and the power-up runs on to 20 us, so that its last 1 us gives the settled
# output common mode. The tones then start from that state, and the record is the one period of
# the 1 MHz tone that follows their own start-up of 2 us.
set ramp_end 1e-6
set settled_from 19e-6
set powerup_stop 20e-6
set record_start 2e-6
set record_stop 3e-6
set band 5e-3

# TRIM
set trim [amaf::filter::trim]
set vcal [dict get $trim vcal]

# POWER-UP
# No signal while the part starts, because the tones would hold every step of the start-up
# near 2 ns. The output is interpolated onto a 100 ns grid, which is enough for the settling
# and keeps the state file small.
set body [amaf::bench::top $vcal 0 {} {PWL(0 0 1u {vdd})} {DC {vref}}]
append body [string map [list @FROM@ $settled_from @STOP@ $powerup_stop] {
.options interp
.control
  tran 100n @STOP@ 0 50n
  wrdata main_powerup.txt v(outp) v(outn)
  let cm = (v(outp)+v(outn))/2
  meas tran cm_v avg cm from=@FROM@ to=@STOP@
  echo "main_powerup_cm_v $&cm_v"
  set wr_singlescale
  set wr_vecnames
  wrdata main_powerup_state.txt all
.endc
}]
set log [amaf::bench::ngspice [amaf::bench::deck main_powerup $body]]
if {![regexp {main_powerup_cm_v (\S+)} $log -> powerup_cm] || ![string is double -strict $powerup_cm]} {
    error "no settled common mode in the power-up log"
}

set settle [amaf::measure::run powerup main_powerup.txt --common --ramp-end $ramp_end \
    --record $settled_from $powerup_stop --band $band]
set settle_us [dict get $settle settle_us]

# TONES
# 0.15 V a tone, so the sum stays inside the 1 Vpp video range. The tones start from the state at
# the end of the power-up, held as initial conditions. Nodesets would not do: in full range the
# bottom plates of the half-range capacitors come down to vss only in about 1 ms, and an
# operating point puts them there at once, which at tt moved the 8 MHz tone by 15 dB.
set initial [open main_tran_ic.inc w]
set state [amaf::filter::read_last_point main_powerup_state.txt]
set state [dict filter $state script {node value} {
    expr {[string match xdut.* $node] || $node in {outp outn vin vref vcal range}}
}]
dict for {node value} $state {
    puts $initial ".ic v($node)=$value"
}
close $initial
set tones "Vtone5 tone tone8 SIN(0 0.15 5e6)\nVtone8 tone8 0 SIN(0 0.15 8e6)"
set body [amaf::bench::top $vcal 0 ".include main_tran_ic.inc" {DC {vdd}} {SIN({vref} 0.15 1e6)} $tones]
append body [string map [list @START@ $record_start @STOP@ $record_stop \
    @CODE@ [expr {$record_stop - 0.1e-6}]] {
.control
  save outp outn vdd vsup#branch xdut.c0 xdut.c1 xdut.c2
  tran 1n @STOP@ 0 2n
  wrdata main_tran.txt v(outp) v(outn)
  let power = -v(vdd)*i(vsup)
  let cm = (v(outp)+v(outn))/2
  meas tran power_w avg power from=@START@ to=@STOP@
  meas tran cm_v avg cm from=@START@ to=@STOP@
  meas tran c0_v find v(xdut.c0) at=@CODE@
  meas tran c1_v find v(xdut.c1) at=@CODE@
  meas tran c2_v find v(xdut.c2) at=@CODE@
  meas tran vdd_v find v(vdd) at=@CODE@
  echo "main_power_w $&power_w"
  echo "main_cm_v $&cm_v"
  echo "main_code_v $&c0_v $&c1_v $&c2_v $&vdd_v"
.endc
}]
set log [amaf::bench::ngspice [amaf::bench::deck main_tran $body]]

if {![regexp {main_power_w (\S+)} $log -> power] || ![string is double -strict $power]} {
    error "no supply power in the ngspice log"
}
if {![regexp {main_cm_v (\S+)} $log -> record_cm] || ![string is double -strict $record_cm]} {
    error "no record common mode in the ngspice log"
}
if {abs($record_cm - $powerup_cm) > $band} {
    error "output common mode moved from [format %.4f $powerup_cm] V at the end of the power-up\
        to [format %.4f $record_cm] V in the record"
}
if {![regexp {main_code_v (\S+) (\S+) (\S+) (\S+)} $log -> c0 c1 c2 vdd_end]} {
    error "no encoder output in the ngspice log"
}
set code 0
foreach bit [list $c0 $c1 $c2] weight {1 2 4} {
    if {![string is double -strict $bit]} {
        error "unparsed encoder output $bit"
    }
    if {$bit > $vdd_end / 2} {
        incr code $weight
    }
}

set tones [amaf::measure::run tones main_tran.txt --diff --freq 1e6 5e6 8e6 --base 1e6 \
    --start $record_start]
set tone1 [dict get $tones tone_1mhz_db]
set tone5 [dict get $tones tone_5mhz_db]
set tone8 [dict get $tones tone_8mhz_db]

# FIGURES
amaf::bench::figure reject_db [expr {$tone1 - $tone8}]
amaf::bench::figure edge_db [expr {abs($tone5 - $tone1)}]
amaf::bench::figure settle_us $settle_us
amaf::bench::figure code $code
amaf::bench::figure power_mw [expr {$power * 1e3}]
amaf::bench::figure vcal_v $vcal
amaf::bench::figure trim_code [dict get $trim segment]
