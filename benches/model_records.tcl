# Long records on the Verilog-A model: THD against input level, group delay in both ranges, and
# the cutoff against Vcal over the whole pin range.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib filter.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]

cd [amaf::bench::workdir]

# PARAMETERS
# As in the model bench, at Vcal 1.625 V held, not trimmed
set vcal 1.625
set extracted [amaf::model::extract $vcal]
set parameters [dict get $extracted parameters]
set vfine [dict get $extracted vfine]

# TUNING MAP
# Gm of the extracted cell at every code at the filter's fine level gives the code steps. The
# residue spans the model's default of 1.6 steps over a segment, as designed.
amaf::model::cell_deck codes 0 $vfine {
.control
  foreach code 0 1 2 3 4 5 6 7
    alterparam code=$code
    reset
    ac lin 1 1e5 1e5
    let y = (i(vop)-i(von))/2
    wrdata codes_{$code}.txt y
  end
.endc
}
set gains {}
foreach code {0 1 2 3 4 5 6 7} {
    set row [lindex [amaf::bench::read_complex [file join [amaf::bench::workdir] codes_$code.txt]] 0]
    lassign $row - re im
    if {$re <= 0} {
        error "no positive Gm at code $code"
    }
    lappend gains [expr {hypot($re, $im)}]
    amaf::bench::figure gm_code${code}_us [expr {hypot($re, $im) * 1e6}]
}
foreach code {1 2 3 4 5 6 7} {
    dict set parameters tune_step$code [expr {log([lindex $gains $code] / [lindex $gains $code-1])}]
}

# THD AGAINST INPUT LEVEL
# 1 MHz tone about vref, ten periods after 2 us of settling
foreach level {0.1 0.2 0.3 0.5 0.7 1.0} {
    set tag thd_[string map {. p} $level]
    set amplitude [expr {$level / 2.0}]
    amaf::model::run $tag $parameters $vcal 0 {
.control
  tran 1n 12u 2u 1n
  wrdata @TAG@.txt v(outp) v(outn)
.endc
} "DC {vref} SIN({vref} $amplitude 1e6)"
    set thd [amaf::measure::run thd [file join [amaf::bench::workdir] $tag.txt] --f0 1e6 --diff]
    amaf::bench::figure ${tag}vpp_pct [dict get $thd thd_pct]
}

# GROUP DELAY
foreach range {0 1} name {full half} band {5e6 2.5e6} {
    amaf::model::run delay_$name $parameters $vcal $range {
.control
  ac dec 400 1e5 1e7
  wrdata @TAG@.txt v(outp) v(outn)
.endc
}
    set delay [amaf::model::fit delay [file join [amaf::bench::workdir] delay_$name.txt] --diff --band $band]
    amaf::bench::figure delay_${name}_ns [dict get $delay delay_ns]
    amaf::bench::figure delay_spread_${name}_ns [dict get $delay delay_spread_ns]
}

# CUTOFF AGAINST VCAL
# vhalf from 0.25 to 1.25 V, the tuning interface's whole span
set points {}
for {set index 0} {$index <= 40} {incr index} {
    lappend points [format %.3f [expr {0.5 + 0.05 * $index}]]
}
amaf::model::run calibration $parameters $vcal 0 [string map [list @POINTS@ $points] {
.control
  foreach point @POINTS@
    alterparam vcal=$point
    reset
    ac dec 100 1e5 1e8
    let gain = v(outp)-v(outn)
    wrdata calibration_{$point}.txt gain
  end
.endc
}]
foreach point $points {
    set response [amaf::measure::run response [file join [amaf::bench::workdir] calibration_$point.txt] \
                      --no-band --no-stop]
    amaf::bench::figure fc_vcal_[string map {. p} $point]_mhz [dict get $response fc_mhz]
}
amaf::bench::figure vcal_v $vcal
amaf::bench::figure code [dict get $extracted code]
