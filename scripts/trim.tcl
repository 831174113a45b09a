namespace eval amaf::trim {
    variable options {
        -target 5.88e6
        -reference 1e5
        -low 0.5
        -high 2.5
        -codes 8
        -start 1.625
        -clearance 0.030
        -resolution 0.005
        -code_step 0.075
        -span 1.6
        -tolerance 0.001
        -iterations 5
        -limit 40
        -frequencies {}
    }
}

# GAIN AND CUTOFF

# 100 kHz reference plus 3 to 10 MHz at 100 points a decade
proc amaf::trim::default_frequencies {reference} {
    set list [list $reference]
    for {set index 0} {$index <= 53} {incr index} {
        lappend list [expr {3e6 * 10.0 ** ($index / 100.0)}]
    }
    return $list
}

# The -3 dB point is interpolated in log frequency. A response that never falls 3 dB inside the
# list returns the top frequency, and one already below at the first band point the lowest.
proc amaf::trim::cutoff {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 3} {
        error "measurement returned [llength $gains] gains for [llength $frequencies] frequencies"
    }
    foreach value $gains {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
                || !$finite} {
            error "measurement returned a non-numeric gain: $value"
        }
    }
    set level [expr {[lindex $gains 0] - 3.0}]
    set previous_f [lindex $frequencies 1]
    set previous_g [lindex $gains 1]
    if {$previous_g <= $level} {
        return $previous_f
    }
    foreach f [lrange $frequencies 2 end] g [lrange $gains 2 end] {
        if {$g <= $level} {
            set fraction [expr {($previous_g - $level) / ($previous_g - $g)}]
            return [expr {exp(log($previous_f) + $fraction * log($f / $previous_f))}]
        }
        set previous_f $f
        set previous_g $g
    }
    return [lindex $frequencies end]
}

# MEASUREMENT
# The part remembers how each comparator was approached, so every call goes through here in
# order. Vcal passes through each point of via before it settles at vcal. The answer is the
# cutoff's log error against the target.
proc amaf::trim::measure {state_name vcal {via {}}} {
    upvar 1 $state_name state
    if {[dict get $state calls] >= [dict get $state -limit]} {
        error "no trim within [dict get $state -limit] measurements"
    }
    set vcal [expr {double($vcal)}]
    set gains [{*}[dict get $state callback] $vcal [dict get $state frequencies] $via]
    set fc [cutoff [dict get $state frequencies] $gains]
    dict incr state calls
    dict lappend state history [list $vcal $fc $via]
    return [expr {log($fc / [dict get $state -target])}]
}

# SEGMENTS
# Only the layout of the Vcal range into equal segments is assumed, to pick where to look. Every
# edge that the clearance is kept from is measured on the part.
proc amaf::trim::width {state_name} {
    upvar 1 $state_name state
    expr {([dict get $state -high] - [dict get $state -low]) / double([dict get $state -codes])}
}

proc amaf::trim::middle {state_name code} {
    upvar 1 $state_name state
    expr {[dict get $state -low] + ($code + 0.5) * [width state]}
}

# Points within a quarter segment of the middle, reached from the middle, hold its code.
proc amaf::trim::sure_zone {state_name code} {
    upvar 1 $state_name state
    set middle [middle state $code]
    set quarter [expr {[width state] / 4.0}]
    list [expr {$middle - $quarter}] [expr {$middle + $quarter}]
}

# BRANCHES
# Inside one code the log cutoff rises almost linearly with Vcal. A step to the next code at the
# same Vcal lowers it by (span - 1) code steps, because the residue restarts near the bottom of
# the new segment.
proc amaf::trim::add_point {state_name code vcal error} {
    upvar 1 $state_name state
    set points {}
    if {[dict exists $state branches $code]} {
        set points [dict get $state branches $code]
    }
    lappend points [list $vcal $error]
    set points [lsort -real -index 0 $points]
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[lindex $b 0] - [lindex $a 0] > 1e-9 && [lindex $b 1] < [lindex $a 1]} {
            error "cutoff falls from [format %.4f [lindex $a 0]] to [format %.4f [lindex $b 0]] V\
                inside code $code"
        }
    }
    dict set state branches $code $points
}

# Log cutoff per code, from the segment middles measured so far or from -code_step.
proc amaf::trim::code_step {state_name} {
    upvar 1 $state_name state
    set middles [dict get $state middles]
    set codes [lsort -integer [dict keys $middles]]
    if {[llength $codes] < 2} {
        return [dict get $state -code_step]
    }
    set first [lindex $codes 0]
    set last [lindex $codes end]
    set step [expr {([dict get $middles $last] - [dict get $middles $first]) / ($last - $first)}]
    if {$step <= 0} {
        error "cutoff does not rise from code $first to code $last"
    }
    return $step
}

# A point is taken as the other code when it lies a third of the step off the line. Inside a
# comparator's hysteresis the residue of the new code is clipped at its bottom, so the step
# there is smaller than (span - 1) code steps.
proc amaf::trim::decision {state_name} {
    upvar 1 $state_name state
    expr {([dict get $state -span] - 1.0) * [code_step state] / 3.0}
}

# Slope and intercept of a code's line, from its two points nearest vcal. A single point takes
# the design slope, span code steps over one segment.
proc amaf::trim::line {state_name code vcal} {
    upvar 1 $state_name state
    set points [dict get $state branches $code]
    set nearest [lsort -real -command [list apply {{vcal a b} {
        expr {abs([lindex $a 0] - $vcal) < abs([lindex $b 0] - $vcal) ? -1 : 1}
    }} $vcal] $points]
    lassign [lindex $nearest 0] v1 e1
    if {[llength $nearest] < 2} {
        set slope [expr {[dict get $state -span] * [code_step state] / [width state]}]
    } else {
        lassign [lindex $nearest 1] v2 e2
        set slope [expr {($e2 - $e1) / ($v2 - $v1)}]
    }
    list $slope [expr {$e1 - $slope * $v1}]
}

proc amaf::trim::predict {state_name code vcal} {
    upvar 1 $state_name state
    lassign [line state $code $vcal] slope intercept
    expr {$intercept + $slope * $vcal}
}

# Vcal where the code's line meets the target: between the closest points either side when
# they exist, else from the two points nearest the target.
proc amaf::trim::solve_line {state_name code} {
    upvar 1 $state_name state
    set below {}
    set above {}
    foreach point [dict get $state branches $code] {
        lassign $point vcal error
        if {$error <= 0 && ($below eq {} || $error > [lindex $below 1])} {
            set below $point
        }
        if {$error >= 0 && ($above eq {} || $error < [lindex $above 1])} {
            set above $point
        }
    }
    if {$below ne {} && $above ne {}} {
        lassign $below v1 e1
        lassign $above v2 e2
        if {$e2 - $e1 < 1e-12} {
            return $v1
        }
        return [expr {$v1 - $e1 * ($v2 - $v1) / ($e2 - $e1)}]
    }
    set nearest [expr {$below ne {} ? $below : $above}]
    lassign [line state $code [lindex $nearest 0]] slope intercept
    if {$slope <= 0} {
        error "cutoff does not rise with Vcal in code $code"
    }
    expr {-$intercept / $slope}
}

# Measured point of the code nearest the target
proc amaf::trim::best_point {state_name code} {
    upvar 1 $state_name state
    set best {}
    foreach point [dict get $state branches $code] {
        if {$best eq {} || abs([lindex $point 1]) < abs([lindex $best 1])} {
            set best $point
        }
    }
    return $best
}

# CODE
# Segment middles, from the one holding -start, until two neighbours bracket the target or one
# lies well inside a code step of it. The nearer middle's code is taken.
proc amaf::trim::choose_code {state_name} {
    upvar 1 $state_name state
    set codes [dict get $state -codes]
    set code [expr {int(floor(([dict get $state -start] - [dict get $state -low]) / [width state]))}]
    set code [expr {min(max($code, 0), $codes - 1)}]
    for {set count 0} {$count <= $codes} {incr count} {
        set error [measure state [middle state $code]]
        dict set state middles $code $error
        add_point state $code [middle state $code] $error

        set step [code_step state]
        set middles [dict get $state middles]
        set below {}
        set above {}
        dict for {index value} $middles {
            if {$value <= 0 && ($below eq {} || $index > $below)} {
                set below $index
            }
            if {$value >= 0 && ($above eq {} || $index < $above)} {
                set above $index
            }
        }
        if {abs($error) <= 0.3 * $step} {
            return $code
        }
        if {$below ne {} && $above ne {} && $above - $below <= 1} {
            return [pick_nearer $below [dict get $middles $below] $above [dict get $middles $above]]
        }
        if {$above eq {} && $below == $codes - 1} {
            return $below
        }
        if {$below eq {} && $above == 0} {
            return $above
        }

        # next middle from the nearest one, short of any middle already past the target
        set nearest [expr {$below eq {} ? $above : ($above eq {} ? $below : \
            (abs([dict get $middles $below]) < abs([dict get $middles $above]) ? $below : $above))}]
        set move [expr {int(round(-[dict get $middles $nearest] / $step))}]
        if {$move == 0} {
            set move [expr {[dict get $middles $nearest] < 0 ? 1 : -1}]
        }
        set code [expr {min(max($nearest + $move, 0), $codes - 1)}]
        if {$above ne {} && $code >= $above} {
            set code [expr {$above - 1}]
        }
        if {$below ne {} && $code <= $below} {
            set code [expr {$below + 1}]
        }
    }
    error "no code brackets the target"
}

# Of two candidates, the one whose log error is smaller; a tie takes the first.
proc amaf::trim::pick_nearer {first first_error second second_error} {
    expr {abs($second_error) < abs($first_error) ? $second : $first}
}

# EDGES
# A probe is reached from the middle of the neighbouring segment, past the comparator's other
# trip point, and tells by its cutoff which code it holds. Returns vcal when the probe at vcal
# beyond the clearance still holds the code. When it does not, the result is empty, or with
# bisect set the far end of the usable Vcal on that side, from a bisection between the probe and
# the segment middle, which that approach always leaves in the code.
proc amaf::trim::side_limit {state_name code side vcal {bisect 1}} {
    upvar 1 $state_name state
    set clearance [dict get $state -clearance]
    if {$side eq "down"} {
        if {$code == 0} {
            return [dict get $state -low]
        }
        set sign -1
        set other [expr {$code - 1}]
        set comparator $code
        set edge rise
    } else {
        if {$code == [dict get $state -codes] - 1} {
            return [dict get $state -high]
        }
        set sign 1
        set other [expr {$code + 1}]
        set comparator [expr {$code + 1}]
        set edge fall
    }
    set via [list [middle state $other]]
    set middle [middle state $code]
    set inside $middle
    set outside {}

    set probe [expr {$vcal + $sign * $clearance}]
    while 1 {
        set error [measure state $probe $via]
        set difference [expr {$error - [predict state $code $probe]}]
        set decision [decision state]
        # The other code at the same Vcal lies one step lower above the code, and one higher below.
        if {abs($difference) < $decision} {
            add_point state $code $probe $error
            set inside $probe
        } elseif {-$sign * $difference >= $decision} {
            if {$sign * ($probe - $middle) <= 0} {
                error "code $other reached at [format %.4f $probe] V, inside the middle of code $code"
            }
            add_point state $other $probe $error
            set outside $probe
        } else {
            error "cutoff at [format %.4f $probe] V fits neither code $code nor code $other"
        }
        if {$outside eq {}} {
            dict set state edges "$edge $comparator" [list $inside {}]
            return $vcal
        }
        if {!$bisect} {
            return {}
        }
        if {abs($outside - $inside) <= [dict get $state -resolution] + 1e-9} {
            break
        }
        set probe [expr {($inside + $outside) / 2.0}]
    }
    # the comparator's trip lies between inside and outside
    dict set state edges "$edge $comparator" [list $inside $outside]
    expr {$inside - $sign * $clearance}
}

# ONE CODE
# A secant on the fine level, each point reached from the segment middle so that the
# comparators at both ends keep their state as long as they can, then a probe beyond each edge of the
# usable window. With bisect clear, a failed probe returns status blocked and the direction of
# that edge. Otherwise the status is ok, or edge with the direction of the neighbour to try, or
# inaccurate when the iterations ran out inside the window.
proc amaf::trim::solve_code {state_name code {bisect 0}} {
    upvar 1 $state_name state
    set tolerance [dict get $state -tolerance]
    set middle [middle state $code]
    if {![dict exists $state branches $code]} {
        set error [measure state $middle]
        dict set state middles $code $error
        add_point state $code $middle $error
    }

    # The first step stays in the sure zone. Later ones may reach the segment's ends, and a point
    # that lands on the neighbour's line narrows the region instead.
    lassign [sure_zone state $code] bottom top
    set half [expr {[width state] / 2.0}]
    set lowest [expr {max($middle - $half, [dict get $state -low])}]
    set highest [expr {min($middle + $half, [dict get $state -high])}]
    for {set iteration 0} {$iteration < [dict get $state -iterations]} {incr iteration} {
        if {abs([lindex [best_point state $code] 1]) <= $tolerance} {
            break
        }
        set vcal [solve_line state $code]
        if {$iteration == 0} {
            set vcal [expr {min(max($vcal, $bottom), $top)}]
        } else {
            set vcal [expr {min(max($vcal, $lowest), $highest)}]
        }
        if {[measured state $code $vcal] ne {}} {
            break
        }
        set error [measure state $vcal [list $middle]]
        set difference [expr {$error - [predict state $code $vcal]}]
        if {[llength [dict get $state branches $code]] < 2 || abs($difference) < [decision state]} {
            add_point state $code $vcal $error
        } elseif {$vcal > $middle && $difference < 0 && $code < [dict get $state -codes] - 1} {
            add_point state [expr {$code + 1}] $vcal $error
            set highest [expr {$vcal - [dict get $state -resolution]}]
        } elseif {$vcal < $middle && $difference > 0 && $code > 0} {
            add_point state [expr {$code - 1}] $vcal $error
            set lowest [expr {$vcal + [dict get $state -resolution]}]
        } else {
            error "cutoff at [format %.4f $vcal] V fits no code near code $code"
        }
    }

    # USABLE WINDOW
    # The edge nearer the wanted point goes first, since the other check is then made at the
    # Vcal that the first one leaves.
    set best [best_point state $code]
    set wanted [expr {abs([lindex $best 1]) <= $tolerance ? [lindex $best 0] : [solve_line state $code]}]
    set vcal [expr {min(max($wanted, [dict get $state -low]), [dict get $state -high])}]
    set sides [expr {$wanted > $middle ? {up down} : {down up}}]
    set limits {}
    foreach side $sides {
        set limit [side_limit state $code $side $vcal $bisect]
        if {$limit eq {}} {
            return [dict create status blocked direction [expr {$side eq "up" ? 1 : -1}] \
                vcal {} fc {} error_pct {}]
        }
        dict set limits $side $limit
        set vcal [expr {$side eq "up" ? min($vcal, $limit) : max($vcal, $limit)}]
    }
    if {[dict get $limits up] < [dict get $limits down] - 1e-9} {
        return [dict create status none direction [expr {$wanted > $middle ? 1 : -1}] \
            vcal {} fc {} error_pct {}]
    }

    set error [measured state $code $vcal]
    if {$error eq {}} {
        set error [measure state $vcal [list $middle]]
        if {abs($error - [predict state $code $vcal]) >= [decision state]} {
            error "cutoff at [format %.4f $vcal] V left code $code inside its usable window"
        }
        add_point state $code $vcal $error
    }

    set direction 0
    if {$vcal < $wanted - 1e-9} {
        set direction 1
    } elseif {$vcal > $wanted + 1e-9} {
        set direction -1
    }
    if {abs($error) <= $tolerance} {
        set status ok
    } elseif {$direction != 0} {
        set status edge
    } else {
        set status inaccurate
    }
    dict create status $status direction $direction vcal $vcal \
        fc [expr {[dict get $state -target] * exp($error)}] \
        error_pct [expr {100.0 * (exp($error) - 1)}] \
        window [list [dict get $limits down] [dict get $limits up]]
}

# Log error of a point already measured in the code at vcal, or empty
proc amaf::trim::measured {state_name code vcal} {
    upvar 1 $state_name state
    foreach point [dict get $state branches $code] {
        if {abs([lindex $point 0] - $vcal) < 1e-4} {
            return [lindex $point 1]
        }
    }
    return {}
}

# SEARCH
# Options: -target and -reference (Hz), -low, -high and -codes (Vcal range and its segments),
# -start (Vcal of the first code tried), -clearance (V from every measured trip point),
# -resolution (V, bisection of a trip point), -code_step (log cutoff per code before two codes
# are measured), -span (residue span in code steps), -tolerance (log cutoff), -iterations
# (secant steps per code), -limit (measurements), -frequencies. The callback takes Vcal, a list
# of frequencies and a list of Vcal points to pass through first, and returns the gain in dB at
# each frequency.
proc amaf::trim::run {callback args} {
    variable options
    foreach key [dict keys $args] {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
    }
    set state [dict merge $options $args]
    if {[dict get $state -frequencies] eq {}} {
        dict set state -frequencies [default_frequencies [dict get $state -reference]]
    }
    dict set state frequencies [dict get $state -frequencies]
    dict set state callback $callback
    dict set state calls 0
    dict set state history {}
    dict set state middles {}
    dict set state branches {}
    dict set state edges {}
    set codes [dict get $state -codes]

    # The chosen code, then its neighbour when a probe blocks the wanted point or the window
    # ends short of it. Trip points are bisected only when neither code settles it.
    set code [choose_code state]
    set results [dict create $code [solve_code state $code]]
    set neighbour [expr {$code + [dict get $results $code direction]}]
    if {[dict get $results $code status] ni {ok inaccurate} && $neighbour >= 0 && $neighbour < $codes} {
        dict set results $neighbour [solve_code state $neighbour]
        if {[dict get $results $neighbour status] ni {ok inaccurate}} {
            foreach index [list $code $neighbour] {
                if {[dict get $results $index status] in {blocked none}} {
                    dict set results $index [solve_code state $index 1]
                }
            }
        }
    }
    set best {}
    dict for {index result} $results {
        if {[dict get $result vcal] eq {}} {
            continue
        }
        if {$best eq {} || [pick_nearer $best [dict get $results $best error_pct] \
                $index [dict get $result error_pct]] == $index} {
            set best $index
        }
    }
    if {$best eq {}} {
        error "no usable Vcal in codes [dict keys $results]"
    }

    set result [dict replace [dict get $results $best] segment $best]
    dict set result calls [dict get $state calls]
    dict set result history [dict get $state history]
    dict set result edges [dict get $state edges]
    return $result
}
