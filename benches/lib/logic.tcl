namespace eval amaf::logic {}

proc amaf::logic::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]
        && abs($value) < 1e300}
}

# Values of ngspice .meas lines, by name. A measure that is missing, printed twice, failed or
# not a finite number fails the bench, because ngspice keeps going after a failed measure.
proc amaf::logic::measures {text names} {
    set wanted [lmap name $names { string tolower $name }]
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} continue
        set name [string tolower $name]
        if {$name ni $wanted} continue
        if {[dict exists $found $name]} {
            error "measure $name printed twice"
        }
        dict set found $name $value
    }
    set values {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $found $key]} {
            error "measure $name missing from the ngspice output"
        }
        set value [dict get $found $key]
        if {![finite $value]} {
            error "measure $name is not a finite number: $value"
        }
        lappend values $value
    }
    return $values
}

# Output levels to logic values. Each row holds one word's output levels; a level below 10 % of
# the supply reads 0, one above 90 % reads 1, and one between them fails the bench. Also gives
# the level farthest from its rail, in percent of the supply.
proc amaf::logic::decode {rows vdd} {
    if {![finite $vdd] || $vdd <= 0} {
        error "supply $vdd is not a positive voltage"
    }
    if {[llength $rows] == 0} {
        error "no output levels"
    }
    set width [llength [lindex $rows 0]]
    set bits {}
    set worst 0.0
    set index 0
    foreach row $rows {
        if {[llength $row] != $width || $width == 0} {
            error "row $index holds [llength $row] levels, expected $width"
        }
        set word {}
        foreach level $row {
            if {![finite $level]} {
                error "row $index: level $level is not a finite number"
            }
            set share [expr {$level / $vdd}]
            if {$share < 0.1} {
                lappend word 0
                set off [expr {100.0 * $share}]
            } elseif {$share > 0.9} {
                lappend word 1
                set off [expr {100.0 * (1.0 - $share)}]
            } else {
                error "row $index: output at $level V is not within 10 % of a rail of $vdd V"
            }
            set worst [expr {max($worst, abs($off))}]
        }
        lappend bits $word
        incr index
    }
    return [dict create bits $bits worst_pct $worst]
}

# One binary word a line, as $readmemb reads it
proc amaf::logic::write_table {path bits} {
    set out [open $path w]
    foreach word $bits {
        puts $out [join $word ""]
    }
    close $out
}
