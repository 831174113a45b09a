# Trims at 3.3 V and 27 C, then measures the whole filter at the corner with Vcal held.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib filter.tcl]
source [file join $here .. scripts trim.tcl]
source [file join $here lib measure.tcl]

cd [amaf::bench::workdir]

# TRIM
set trim [amaf::filter::trim]
set vcal [dict get $trim vcal]

# RESPONSE AT THE CORNER
# A mismatch sample is judged on ripple, attenuation and the cutoffs alone.
set sample [amaf::bench::sample]
lassign [amaf::filter::response full $vcal 0] full code
if {!$sample} {
    set noise [amaf::filter::noise noise $vcal]
}
amaf::filter::switch_range half $vcal 1
lassign [amaf::filter::response half $vcal 1] half half_code

# UNTRIMMED PART
# The part at the typical trim point, which lies in the middle of a segment, so that its state
# does not depend on how Vcal got there. Where the trim ran at the corner's own conditions, its
# first step was that point, reached from a power-up.
if {!$sample} {
    set first [lindex [dict get $trim history] 0]
    if {[amaf::bench::trim_conditions] eq {} && abs([lindex $first 0] - 1.625) < 1e-9 && [lindex $first 2] eq {}} {
        set untrimmed [file join [amaf::bench::workdir] trim_001.txt]
        puts "untrimmed: the trim's first step, Vcal 1.625 V at the corner's conditions"
    } else {
        amaf::filter::switch_range full $vcal 0
        lassign [amaf::filter::response untrimmed 1.625 0] untrimmed -
    }
}

# FIGURES
set response [amaf::measure::run response $full]
set half_response [amaf::measure::run response $half --no-band --no-stop]
amaf::bench::figure ripple_db [dict get $response ripple_db]
amaf::bench::figure atten_db [dict get $response atten_db]
amaf::bench::figure fc_full_mhz [dict get $response fc_mhz]
amaf::bench::figure fc_half_mhz [dict get $half_response fc_mhz]
if {!$sample} {
    set untrimmed_response [amaf::measure::run response $untrimmed --no-band --no-stop]
    set snr [amaf::measure::run noise $noise --gain-file $full]
    amaf::bench::figure fc_untrimmed_mhz [dict get $untrimmed_response fc_mhz]
    amaf::bench::figure snr_db [dict get $snr snr_db]
}
amaf::bench::figure vcal_v $vcal
amaf::bench::figure code $code
amaf::bench::figure trim_error_pct [dict get $trim error_pct]
amaf::bench::figure trim_runs [dict get $trim calls]
