# Whole-filter start-up from supply ramps of 1 us, 1 ms and 10 ms at a fixed Vcal in the middle
# of code 4, with the input at vref. A tone would hold the step near 50 ns through a 10 ms ramp.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]

cd [amaf::bench::workdir]

set vcal 1.625
set expected_code 4

# The ramps to run can be named on the command line (1us 1ms 10ms), all three by default.
set ramps {1us 1e-6 1ms 1e-3 10ms 1e-2}
if {$argc > 0} {
    set ramps [concat {*}[lmap tag $argv {
        if {![dict exists $ramps $tag]} {
            error "unknown ramp $tag"
        }
        list $tag [dict get $ramps $tag]
    }]]
}

foreach {tag ramp} $ramps {
    # The step is held to a thousandth of the ramp, and to 200 ns for the fast one, so that the
    # start-up circuits' release is resolved rather than stepped over.
    set step [expr {max(min($ramp / 100.0, 200e-9), $ramp / 1000.0)}]
    set stop [expr {$ramp + 40e-6}]
    set supply "PWL(0 0 $ramp {vdd})"
    # Backward Euler: with Gear's second order every ramp of 1 ms stopped at the PTAT loop's
    # release with "timestep too small" while the named node stood still, whatever the step.
    # Sparse rather than KLU: under KLU the 10 ms ramp at ss_cold stopped at 1.95 ms with
    # "timestep too small" at xbias.vbn, and under Sparse it had run at every corner before the
    # ladder capacitors were re-centred.
    set body [amaf::bench::top $vcal 0 ".options maxord=1" $supply]
    append body ".options sparse\n"
    # Only the vectors that the measures read are kept: with every node saved at every accepted
    # point, a 10 ms run at tt grew from 283 to 559 MB between its second and fifth minute. The
    # end-of-run figures are read 1 us before the stop time, because the last accepted point may
    # fall a hair short of it. The common mode is read at that instant: an average over the last
    # 4 us held no accepted point at the 10 us step of the 10 ms ramp, and ngspice returned 0.
    set end [expr {$stop - 1e-6}]
    append body [string map [list @STEP@ $step @STOP@ $stop @RAMP@ $ramp @END@ $end] {
.control
  save v(outp) v(outn) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(vdd) v(xdut.vbg)
  tran @STEP@ @STOP@ 0 @STEP@
  let cm = (v(outp)+v(outn))/2
  meas tran cm_end find cm at=@END@
  let err = abs(cm - cm_end)
  meas tran cm_settle when err=0.02 cross=LAST
  meas tran c0_v find v(xdut.c0) at=@END@
  meas tran c1_v find v(xdut.c1) at=@END@
  meas tran c2_v find v(xdut.c2) at=@END@
  meas tran vdd_v find v(vdd) at=@END@
  meas tran vbg_v find v(xdut.vbg) at=@END@
  echo "ramp_result $&cm_end $&cm_settle $&c0_v $&c1_v $&c2_v $&vdd_v $&vbg_v"
.endc
}]
    puts "ramp $tag: transient to [format %.3g $stop] s"
    set log [amaf::bench::ngspice [amaf::bench::deck ramp_$tag $body]]
    if {![regexp {ramp_result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $log -> cm settle c0 c1 c2 vdd_end vbg]} {
        error "no start-up result in the log of ramp $tag"
    }
    foreach value [list $cm $settle $c0 $c1 $c2 $vdd_end $vbg] {
        if {![string is double -strict $value]} {
            error "unparsed start-up result in ramp $tag: $value"
        }
    }
    set code 0
    foreach bit [list $c0 $c1 $c2] weight {1 2 4} {
        if {$bit > $vdd_end / 2} {
            incr code $weight
        }
    }
    amaf::bench::figure ramp_${tag}_code $code
    amaf::bench::figure ramp_${tag}_code_error [expr {abs($code - $expected_code)}]
    amaf::bench::figure ramp_${tag}_cm_v $cm
    amaf::bench::figure ramp_${tag}_vbg_v $vbg
    amaf::bench::figure ramp_${tag}_settle_us [expr {($settle - $ramp) * 1e6}]
}
