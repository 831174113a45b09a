# Long records on the Verilog-A model at the trimmed Vcal: THD against input level, THD at two
# video levels beside the transistor filter, group delay in both ranges, and the cutoff against
# Vcal over the whole pin range.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib filter.tcl]
source [file join $here .. scripts trim.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]

cd [amaf::bench::workdir]

# TRIM
set trim [amaf::filter::trim]
set vcal [dict get $trim vcal]

# PARAMETERS
# As in the model bench, from the transistor filter and the extracted cell at the corner, here
# with Vcal held at the trimmed value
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
proc model_thd {tag parameters vcal offset level} {
    set amplitude [expr {$level / 2.0}]
    amaf::model::run $tag $parameters $vcal 0 {
.control
  tran 1n 12u 2u 1n
  wrdata @TAG@.txt v(outp) v(outn)
.endc
} "DC {vref} SIN({vref+$offset} $amplitude 1e6)"
    set path [file join [amaf::bench::workdir] $tag.txt]
    dict merge [amaf::measure::run thd $path --f0 1e6 --diff] \
        [amaf::measure::run tones $path --diff --freq 1e6 2e6 3e6 --base 1e6]
}

foreach level {0.1 0.2 0.3 0.5 0.7 1.0} {
    set tag thd_[string map {. p} $level]
    set thd [model_thd $tag $parameters $vcal 0 $level]
    amaf::bench::figure ${tag}vpp_pct [dict get $thd thd_pct]
}

# THD AT TWO VIDEO LEVELS, MODEL AND TRANSISTORS
# 1 Vpp at 1 MHz about vref and about vref + 0.15 V in full range. The video level puts a
# differential offset on every ladder node, and the cells' odd-order terms turn it into H2. The
# transistor filter starts from a power-up at the corner with the input at vref. The level then
# ramps in over 1 us with the tone running, and the record is the last eight periods of 12 us,
# so that no operating point is solved away from the power-up's nodes.
set include [amaf::filter::power_up_nodesets levels $vcal 0]
set pairs {}
foreach offset {0 0.15} {
    set name [string map {. p} $offset]v
    set model [model_thd model_level_$name $parameters $vcal $offset 1.0]

    set tag transistor_level_$name
    set body [amaf::bench::top $vcal 0 $include {DC {vdd}} "SIN({vref} 0.5 1e6)" \
                  "Vtone tone 0 PWL(0 0 1u $offset)"]
    append body [string map [list @TAG@ $tag] {
.control
  save outp outn
  tran 1n 12u 4u 1n
  wrdata @TAG@.txt v(outp) v(outn)
.endc
}]
    amaf::bench::ngspice [amaf::bench::deck $tag $body]
    set path [file join [amaf::bench::workdir] $tag.txt]
    set transistor [dict merge [amaf::measure::run thd $path --f0 1e6 --diff] \
        [amaf::measure::run tones $path --diff --freq 1e6 2e6 3e6 --base 1e6]]

    foreach source {model transistor} {
        set figures [set $source]
        set fundamental [dict get $figures tone_1mhz_db]
        amaf::bench::figure thd_${source}_${name}_pct [dict get $figures thd_pct]
        amaf::bench::figure h2_${source}_${name}_dbc [expr {[dict get $figures tone_2mhz_db] - $fundamental}]
        amaf::bench::figure h3_${source}_${name}_dbc [expr {[dict get $figures tone_3mhz_db] - $fundamental}]
    }
    lappend pairs [dict get $model thd_pct] [dict get $transistor thd_pct]
}
set error [amaf::model::fit signed-error {*}$pairs]
amaf::bench::figure thd_error_0v_pct [dict get $error error_1_pct]
amaf::bench::figure thd_error_0p15v_pct [dict get $error error_2_pct]
amaf::bench::figure thd_error_pct [dict get $error worst_error_pct]

# DIFFERENTIAL GAIN AND PHASE
# Gain at 4.43 MHz with the input held from black (vref - 0.2 V) to white (vref + 0.5 V), the
# levels of the dgdp bench
set files {}
foreach level {-0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5} {
    set tag dgdp_[string map {- m . p} $level]
    amaf::model::run $tag $parameters $vcal 0 {
.control
  ac lin 3 4.42e6 4.44e6
  let gain = v(outp)-v(outn)
  wrdata @TAG@.txt gain
.endc
} "DC {vref+$level} AC 1"
    lappend files [file join [amaf::bench::workdir] $tag.txt]
}
set dgdp [amaf::measure::run dgdp {*}$files --freq 4.43e6]
amaf::bench::figure dg_model_pct [dict get $dgdp dg_pct]
amaf::bench::figure dp_model_deg [dict get $dgdp dp_deg]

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

# TRIM AND CELL
amaf::bench::figure vcal_v $vcal
amaf::bench::figure code [dict get $extracted code]
amaf::bench::figure vfine_v $vfine
amaf::bench::figure fc_trim_mhz [expr {[dict get $trim fc] / 1e6}]
foreach {name path} [list transistor [dict get $extracted full] \
        model [amaf::model::response model_full $parameters $vcal 0]] {
    amaf::bench::figure fc_${name}_full_mhz \
        [dict get [amaf::measure::run response $path --no-band --no-stop] fc_mhz]
}
amaf::bench::figure a3_per_v2 [dict get $parameters a3]
amaf::bench::figure a5_per_v4 [dict get $parameters a5]
