namespace eval amaf::flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable platform ihp-sg13g2
    variable design amaf_enc
}

# REPORT READING

proc amaf::flow::read_text {path} {
    if {![file isfile $path]} {
        error "missing flow output: $path"
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc amaf::flow::decimal {value} {
    if {![regexp {^-?\d+\.\d+$} $value]} {
        error "not a decimal number: '$value'"
    }
    return $value
}

# The router prints a count after every iteration, and only the last one stands.
proc amaf::flow::route_violations {text} {
    set count {}
    foreach line [split $text \n] {
        if {[regexp {\[INFO DRT-0199\]\s+Number of violations = (.*)$} $line -> value]} {
            if {![regexp {^(\d+)\.$} [string trim $value] -> count]} {
                error "unreadable violation count: '$line'"
            }
        }
    }
    if {$count eq {}} {
        error "no violation count from the detailed router"
    }
    return $count
}

# Reads the per-corner report into a dict of corner -> check (setup or hold) -> worst slack.
proc amaf::flow::corner_slacks {text} {
    set slacks [dict create]
    set corner {}
    set check {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq {} || [regexp {^-+$} $line]
                || [regexp {^Required\s+Actual$} $line]
                || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        if {[regexp {^Corner: (\S+)$} $line -> corner]} {
            set check {}
            continue
        }
        if {[regexp {^(max|min)_delay/(setup|hold) group \S+$} $line -> delay check]} {
            if {$corner eq {}} {
                error "timing section before any corner: '$line'"
            }
            continue
        }
        if {[regexp {^\S+ \(\w+\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$} $line \
                -> required actual slack status]} {
            if {$check eq {}} {
                error "endpoint outside a setup or hold section: '$line'"
            }
            set slack [decimal $slack]
            if {([string index $slack 0] eq "-") != ($status eq "VIOLATED")} {
                error "slack and status disagree: '$line'"
            }
            if {![dict exists $slacks $corner $check]
                    || $slack < [dict get $slacks $corner $check]} {
                dict set slacks $corner $check $slack
            }
            continue
        }
        error "unparsed line in the slack report: '$line'"
    }
    return $slacks
}

# A corner's figure is the lower of its worst setup and worst hold slack.
proc amaf::flow::worst {slacks corner} {
    foreach check {setup hold} {
        if {![dict exists $slacks $corner $check]} {
            error "no $check slack for corner $corner"
        }
    }
    expr {min([dict get $slacks $corner setup], [dict get $slacks $corner hold])}
}

# FLOW RUN

proc amaf::flow::main {} {
    variable root
    variable platform
    variable design
    set rtl [file join $root rtl $design.sv]
    if {![file isfile $rtl]} {
        error "missing RTL: $rtl"
    }
    if {![info exists ::env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }

    # Stale results must never be read, so every run starts from an empty folder.
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work

    set log [file join $work make.log]
    if {[catch {exec make -j 1 -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=2 >& $log} message]} {
        puts stderr [join [lrange [split [read_text $log] \n] end-30 end] \n]
        error "flow failed, see $log"
    }

    # FIGURES
    set tail [file join $platform $design base]
    set gds [file join $work results $tail 6_final.gds]
    if {![file isfile $gds] || [file size $gds] == 0} {
        error "missing routed GDS: $gds"
    }
    set violations [route_violations [read_text [file join $work logs $tail 5_2_route.log]]]
    set slacks [corner_slacks [read_text [file join $work reports $tail 6_corner_slack.rpt]]]
    puts "route_violations = $violations"
    puts "slack_slow_ns = [worst $slacks slow]"
    puts "slack_fast_ns = [worst $slacks fast]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {amaf::flow::main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
