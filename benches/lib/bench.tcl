namespace eval amaf::bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable runs 0
}

# ENVIRONMENT
proc amaf::bench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this bench through signoff"
    }
    return $::env($name)
}

proc amaf::bench::workdir {} {
    return [env SIGNOFF_DIR]
}

proc amaf::bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# DECKS
# The parents are included here because the netlist holds only the leaf cells. ngspice's
# transient operating point is switched off (an optran step of 0): after failed gmin and source
# stepping it ran for over 18 minutes in a model run at ss_cold, and the whole-filter benches make
# such a point again by their own transients.
proc amaf::bench::deck {name body {override {}}} {
    set body [string map [list ".control\n" ".control\n  optran 1 1 1 0 1u 0\n"] $body]
    variable root
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set path [file join [workdir] $name.sp]
    set out [open $path w]
    puts $out "amaf $name"
    puts $out ".include $header"
    puts $out $override
    puts $out ".include $netlist"
    foreach parent {amaf_ladder amaf_tune amaf} {
        puts $out ".include [file join $root circuits $parent.spice]"
    }
    puts $out $body
    puts $out ".end"
    close $out
    return $path
}

# The trim runs at 3.3 V and 27 C, whatever the corner's supply and temperature. At a corner of
# those conditions nothing needs overriding, and the trimmed part is already the corner's.
proc amaf::bench::trim_conditions {} {
    if {abs([env SIGNOFF_VDD] - 3.3) < 1e-9 && abs([env SIGNOFF_TEMP] - 27) < 1e-9} {
        return {}
    }
    return ".param vdd=3.3\n.temp 27"
}

# A mismatch sample, rather than a corner
proc amaf::bench::sample {} {
    expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}
}

# Every run is checked for ngspice errors, because a failed analysis still exits 0.
proc amaf::bench::ngspice {deck} {
    variable runs
    incr runs
    set log [file rootname $deck].log
    set dir [file dirname $deck]
    set status [catch {exec ngspice -b $deck >& $log} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {
        {simulation interrupted} {Error:} {error on line} {doAnalyses: } {Timestep too small}
        {no simulations run} {singular matrix} {could not find a valid modelname}
    } {
        if {[string first [string tolower $pattern] [string tolower $text]] >= 0} {
            error "ngspice failed on $deck ($pattern), see $log"
        }
    }
    if {$status && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        error "ngspice exited with [lindex $::errorCode 2] on $deck, see $log"
    }
    return $text
}

# ngspice wrdata of one complex vector: frequency, real, imaginary
proc amaf::bench::read_complex {path} {
    if {![file exists $path]} {
        error "missing result $path"
    }
    set handle [open $path]
    set rows {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3} {
            close $handle
            error "unexpected row in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "unparsed value in $path: $line"
            }
        }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] == 0} {
        error "empty result $path"
    }
    return $rows
}

proc amaf::bench::gain_db_pairs {path} {
    set pairs {}
    foreach row [read_complex $path] {
        lassign $row frequency re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude <= 0} {
            error "zero gain at $frequency Hz in $path"
        }
        lappend pairs $frequency [expr {20.0 * log10($magnitude)}]
    }
    return $pairs
}
