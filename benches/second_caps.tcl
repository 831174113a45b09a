# Trims at 3.3 V and 27 C, then measures the full-range response at the corner with Vcal held,
# with the ladder as drawn, with its floating second capacitors (C2 and C4, parked at vcm in
# full range) taken out, whose ripple must agree within 0.02 dB, and with every half-range
# capacitor taken out. The copies keep switches and keepers. The grounded half-range capacitors
# are expected to differ, because the full-range elements are drawn less what their off
# bottom-plate switches hang on the node.
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib filter.tcl]
source [file join $here .. scripts trim.tcl]
source [file join $here lib measure.tcl]

cd [amaf::bench::workdir]

# LADDER COPIES
set source [file join $amaf::bench::root circuits amaf_ladder.spice]
set handle [open $source]
set text [read $handle]
close $handle
foreach {variant pattern} {floating {^XCC[24]h[pn]\s} half {^XC[A-Z0-9]+h[pn]\s}} {
    set removed 0
    set kept {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            incr removed
            continue
        }
        lappend kept $line
    }
    if {$removed == 0} {
        error "no capacitor matching $pattern in $source"
    }
    set copy [file join [amaf::bench::workdir] amaf_ladder_$variant.spice]
    set handle [open $copy w]
    puts $handle [join $kept \n]
    close $handle
    dict set copies $variant $copy
    puts "second_caps: $removed capacitors taken out of the $variant copy"
}

# Every deck of a copy's runs includes it in place of the drawn ladder.
rename amaf::bench::deck amaf::bench::drawn_deck
proc amaf::bench::deck {name body {override {}}} {
    set path [amaf::bench::drawn_deck $name $body $override]
    set variant [lindex [split $name _] 0]
    if {![dict exists $::copies $variant]} {
        return $path
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ladder ".include [file join $amaf::bench::root circuits amaf_ladder.spice]"
    if {[string first $ladder $text] < 0} {
        error "no ladder include in $path"
    }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $ladder ".include [dict get $::copies $variant]"] $text]
    close $handle
    return $path
}

# TRIM
set vcal [dict get [amaf::filter::trim] vcal]

# RESPONSES
set figures {}
foreach variant {drawn floating half} {
    amaf::filter::power_down
    lassign [amaf::filter::response ${variant}_full $vcal 0] path code
    set response [amaf::measure::run response $path]
    dict set figures $variant $response
    puts "second_caps: $variant ladder, code $code, ripple [format %.4f [dict get $response ripple_db]] dB, cutoff [format %.4f [dict get $response fc_mhz]] MHz"
}

# FIGURES
amaf::bench::figure ripple_drawn_db [dict get $figures drawn ripple_db]
foreach variant {floating half} {
    amaf::bench::figure ripple_without_${variant}_db [dict get $figures $variant ripple_db]
    amaf::bench::figure ripple_delta_${variant}_db [expr {abs([dict get $figures drawn ripple_db] - [dict get $figures $variant ripple_db])}]
    amaf::bench::figure fc_delta_${variant}_pct [expr {([dict get $figures drawn fc_mhz] / [dict get $figures $variant fc_mhz] - 1) * 100}]
}
