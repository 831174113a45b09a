# Verilog-A model against the transistor filter at one fixed Vcal, both ranges.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib filter.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib model.tcl]

cd [amaf::bench::workdir]

# PARAMETERS
# 1.625 V is the typical trim point, in the middle of code 4. The bench does not trim.
set vcal 1.625
puts "model: transistor filter at Vcal $vcal V held, not trimmed, at the corner's supply and temperature"
set extracted [amaf::model::extract $vcal]
set parameters [dict get $extracted parameters]
set cell [dict get $extracted cell]

# MODEL
set model_full [amaf::model::response model_full $parameters $vcal 0]
set model_half [amaf::model::response model_half $parameters $vcal 1]

# FIGURES
foreach {name path} [list transistor_full [dict get $extracted full] transistor_half [dict get $extracted half] \
        model_full $model_full model_half $model_half] {
    set fc($name) [dict get [amaf::measure::run response $path --no-band --no-stop] fc_mhz]
}
set error [amaf::model::fit error $fc(model_full) $fc(transistor_full) $fc(model_half) $fc(transistor_half)]

puts "model: gm, zero, pole, a3 and output admittance from the extracted amaf_gm at code [dict get $extracted code], vfine [format %.4f [dict get $extracted vfine]] V; node capacitances from the transistor filter"
amaf::bench::figure gm_us [dict get $cell gm_us]
amaf::bench::figure fz_mhz [dict get $cell fz_mhz]
amaf::bench::figure fp_mhz [dict get $cell fp_mhz]
amaf::bench::figure gm_phase_deg [dict get $cell gm_phase_deg]
amaf::bench::figure a3_per_v2 [dict get $cell a3_per_v2]
amaf::bench::figure go_us [dict get $cell out_g_us]
amaf::bench::figure cout_ff [dict get $cell out_c_ff]
amaf::bench::figure cin_ff [dict get $cell in_c_ff]
foreach range {full half} {
    dict for {name value} [dict get $extracted ${range}_caps] {
        amaf::bench::figure ${range}_$name $value
    }
}
puts "model: cutoffs of the Verilog-A model and of the transistor filter (extracted amaf_gm in the ladder)"
amaf::bench::figure fc_model_full_mhz $fc(model_full)
amaf::bench::figure fc_transistor_full_mhz $fc(transistor_full)
amaf::bench::figure fc_model_half_mhz $fc(model_half)
amaf::bench::figure fc_transistor_half_mhz $fc(transistor_half)
amaf::bench::figure fc_error_pct [dict get $error fc_error_pct]
amaf::bench::figure vcal_v $vcal
amaf::bench::figure code [dict get $extracted code]
amaf::bench::figure vfine_v [dict get $extracted vfine]
