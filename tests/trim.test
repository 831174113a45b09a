package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts trim.tcl]

# PART MODEL
# Seven comparators with hysteresis on Vcal, a coarse code and a residue that spans 1.6 units
# over its segment, the pair's compression, and a fifth-order roll-off at the resulting cutoff.
namespace eval part {
    variable nominal {0.75 1.0 1.25 1.5 1.75 2.0 2.25}
    variable hysteresis 0.020
    variable shift 0.0
    variable scale 1.0
    variable states {}
}

proc part::power_up {{vbg_shift 0.0} {cutoff_scale 1.0}} {
    variable shift $vbg_shift
    variable scale $cutoff_scale
    variable states {1 1 1 1 1 1 1}
}

proc part::rising {index} {
    variable nominal
    variable shift
    expr {[lindex $nominal $index] * (1 + $shift)}
}

proc part::falling {index} {
    variable hysteresis
    expr {[rising $index] - $hysteresis}
}

proc part::code {vcal} {
    variable states
    set new {}
    foreach state $states index {0 1 2 3 4 5 6} {
        if {$vcal > [rising $index]} {
            set state 1
        } elseif {$vcal < [falling $index]} {
            set state 0
        }
        lappend new $state
    }
    set states $new
    tcl::mathop::+ {*}$states
}

proc part::cutoff {vcal} {
    variable shift
    variable scale
    set code [code $vcal]
    set bottom [expr {$code == 0 ? 0.5 * (1 + $shift) : [rising [expr {$code - 1}]]}]
    set residue [expr {max(0.0, 0.05 + 1.6 * ($vcal - $bottom) / 0.25)}]
    set units [expr {6.0 + $code + $residue}]
    set gm [expr {$units / (1 + 0.02 * $units)}]
    # code 4 at 1.625 V gives 5.88 MHz for scale 1
    expr {$scale * 5.88e6 * $gm / (10.85 / (1 + 0.02 * 10.85))}
}

proc part::measure {vcal frequencies via} {
    foreach point $via {
        code $point
    }
    set fc [cutoff $vcal]
    lmap f $frequencies { expr {-10.0 * log10(1 + ($f / $fc) ** 10)} }
}

# code of a held Vcal after a power-up, when the thresholds rise under it
proc part::code_at_power_up {vcal} {
    variable shift
    variable scale
    power_up $shift $scale
    code $vcal
}

proc part::code_from_below {vcal} {
    variable states {0 0 0 0 0 0 0}
    code $vcal
}

proc part::clearance {vcal} {
    set least 1.0
    foreach index {0 1 2 3 4 5 6} {
        set least [expr {min($least, abs($vcal - [rising $index]), abs($vcal - [falling $index]))}]
    }
    return $least
}

proc trimmed {shift scale} {
    part::power_up $shift $scale
    amaf::trim::run part::measure
}


# Vcal at which the part meets the scaled target in a given code, by bisection on the model
proc exact_vcal {shift scale code} {
    part::power_up $shift $scale
    set low [expr {$code == 0 ? 0.5 : [part::rising [expr {$code - 1}]]}]
    set high [expr {$code == 7 ? 2.5 : [part::rising $code]}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set part::states [lrepeat 7 0]
        for {set index 0} {$index < $code} {incr index} { lset part::states $index 1 }
        set bottom [expr {$code == 0 ? 0.5 * (1 + $shift) : [part::rising [expr {$code - 1}]]}]
        set residue [expr {max(0.0, 0.05 + 1.6 * ($middle - $bottom) / 0.25)}]
        set units [expr {6.0 + $code + $residue}]
        set fc [expr {$scale * 5.88e6 * ($units / (1 + 0.02 * $units)) / (10.85 / (1 + 0.02 * 10.85))}]
        if {$fc < 5.88e6} { set low $middle } else { set high $middle }
    }
    return $low
}

# Every edge the trim reports must hold the part's own trip point on its measured side.
proc edges_hold {result} {
    dict for {name bracket} [dict get $result edges] {
        lassign $name edge comparator
        lassign $bracket inside outside
        set index [expr {$comparator - 1}]
        if {$edge eq "rise"} {
            set trip [part::rising $index]
            if {$trip >= $inside || ($outside ne {} && $trip < $outside)} { return 0 }
        } else {
            set trip [part::falling $index]
            if {$trip <= $inside || ($outside ne {} && $trip > $outside)} { return 0 }
        }
    }
    return 1
}

# CUTOFF READING

test cutoff-1 {first-order response gives its pole, not twice it} -body {
    set frequencies [amaf::trim::default_frequencies 1e5]
    set gains [lmap f $frequencies { expr {-10.0 * log10(1 + ($f / 5e6) ** 2)} }]
    set fc [amaf::trim::cutoff $frequencies $gains]
    expr {abs($fc / 5e6 - 1) < 0.005}
} -result 1

test cutoff-2 {garbled gain fails} -body {
    amaf::trim::cutoff {1e5 3e6 4e6} {0.0 -1.0 nan-ish}
} -returnCodes error -match glob -result {*non-numeric*}

test cutoff-3 {short gain list fails} -body {
    amaf::trim::cutoff {1e5 3e6 4e6} {0.0 -1.0}
} -returnCodes error -match glob -result {*2 gains for 3 frequencies*}

test cutoff-4 {a NaN gain fails} -body {
    amaf::trim::cutoff {1e5 3e6 4e6} {0.0 NaN -5.0}
} -returnCodes error -match glob -result {*non-numeric*}

# NOMINAL PART
# At 1.625 V the nominal part holds code 4 with the residue at 0.85 step, which gives 5.88 MHz.

test trim-1 {nominal part trims to 1.625 V in code 4 within a few measurements} -body {
    set result [trimmed 0.0 1.0]
    set vcal [dict get $result vcal]
    list [dict get $result status] [dict get $result segment] [expr {abs($vcal - 1.625) < 0.002}] \
        [expr {abs([dict get $result error_pct]) < 0.1}] [part::code_from_below $vcal] \
        [expr {[dict get $result calls] <= 8}]
} -result {ok 4 1 1 4 1}

test trim-2 {both edges of code 4 are proven from their own side} -body {
    set result [trimmed 0.0 1.0]
    lsort [dict keys [dict get $result edges]]
} -result {{fall 5} {rise 4}}

test trim-3 {reported edges hold the part's own trip points} -body {
    set result [trimmed 0.0 1.0]
    edges_hold $result
} -result 1

# SHIFTED THRESHOLDS
# With VBG 2 % low every threshold and segment bottom is 2 % low, so the same target is met
# 30 mV lower, at 1.595 V. A trim that kept to nominal thresholds would return 1.625 V.

test shifted-1 {VBG 2 % low: the trim follows the part's own segment} -body {
    set result [trimmed -0.02 1.0]
    set vcal [dict get $result vcal]
    list [dict get $result segment] [expr {abs($vcal - [exact_vcal -0.02 1.0 4]) < 0.002}] \
        [expr {abs($vcal - 1.595) < 0.002}] [edges_hold $result]
} -result {4 1 1 1}

# With VBG 2 % high the threshold at 2.000 V rises to 2.040 V. This target is met at 2.040 V in
# code 5, inside the hysteresis, so code 5 ends 30 mV below its own falling edge and the trim must
# move to code 6.
proc target_scale {shift vcal code} {
    part::power_up $shift 1.0
    set part::states [lrepeat 7 0]
    for {set index 0} {$index < $code} {incr index} { lset part::states $index 1 }
    set bottom [part::rising [expr {$code - 1}]]
    set residue [expr {0.05 + 1.6 * ($vcal - $bottom) / 0.25}]
    set units [expr {6.0 + $code + $residue}]
    set gm [expr {$units / (1 + 0.02 * $units)}]
    expr {(10.85 / (1 + 0.02 * 10.85)) / $gm}
}

test shifted-2 {VBG 2 % high: the target beyond code 5 is met in code 6} -body {
    set scale [target_scale 0.02 2.040 5]
    set result [trimmed 0.02 $scale]
    set vcal [dict get $result vcal]
    list [dict get $result segment] [expr {abs($vcal - [exact_vcal 0.02 $scale 6]) < 0.002}] \
        [edges_hold $result] [expr {[part::clearance $vcal] >= 0.030}]
} -result {6 1 1 1}

test shifted-3 {VBG 2 % low near a code edge: clearance and power-up code hold} -body {
    set scale [target_scale -0.02 [expr {1.5 * 0.98 + 0.003}] 4]
    set result [trimmed -0.02 $scale]
    set vcal [dict get $result vcal]
    list [expr {[part::clearance $vcal] >= 0.030}] \
        [expr {[part::code_from_below $vcal] == [part::code_at_power_up $vcal]}] \
        [expr {abs([dict get $result error_pct]) < 0.4}] [edges_hold $result]
} -result {1 1 1 1}

# Many parts: every trimmed Vcal keeps 30 mV from every own threshold, gives the same code after
# a power-up as after the trim, and lies within 0.4 % of the target.
test sweep-1 {clearance, code and error over cutoff spread and VBG shift} -body {
    set misses {}
    foreach shift {-0.02 0.0 0.02} {
        for {set step 0} {$step <= 24} {incr step} {
            set scale [expr {0.82 + 0.0175 * $step}]
            set result [trimmed $shift $scale]
            set vcal [dict get $result vcal]
            if {[part::clearance $vcal] < 0.030
                || [part::code_from_below $vcal] != [part::code_at_power_up $vcal]
                || abs([dict get $result error_pct]) > 0.4 || ![edges_hold $result]} {
                lappend misses [list $shift $scale $vcal [dict get $result error_pct]]
            }
        }
    }
    set misses
} -result {}

test sweep-2 {measurement count over the sweep} -body {
    set total 0
    set most 0
    set parts 0
    foreach shift {-0.02 0.0 0.02} {
        for {set step 0} {$step <= 24} {incr step} {
            set result [trimmed $shift [expr {0.82 + 0.0175 * $step}]]
            incr total [dict get $result calls]
            set most [expr {max($most, [dict get $result calls])}]
            incr parts
        }
    }
    list [expr {$total / double($parts) <= 12}] [expr {$most <= 30}]
} -result {1 1}

# TARGET BETWEEN TWO WINDOWS
# With 50 mV of hysteresis the usable windows of codes 4 and 5 leave a gap, and this target falls
# in it. Both probes block, the falling trip of comparator 5 (1.700 V) is bisected, and the trim
# stops 30 mV below it.

test gap-1 {a trip point is bisected to the resolution and the clearance kept from it} -setup {
    set part::hysteresis 0.05
} -body {
    set result [trimmed 0.0 0.976]
    lassign [dict get $result edges {fall 5}] inside outside
    set vcal [dict get $result vcal]
    list [dict get $result status] [dict get $result segment] \
        [expr {$inside < 1.70 && $outside >= 1.70 && $outside - $inside <= 0.0051}] \
        [expr {$vcal <= 1.67 && $vcal > 1.67 - 0.0051}] [edges_hold $result] \
        [expr {abs([dict get $result error_pct]) < 0.5}]
} -cleanup {
    set part::hysteresis 0.020
} -result {edge 4 1 1 1 1}

# CHOICE BETWEEN TWO CODES

test pick-1 {the smaller error wins in either order} -body {
    list [amaf::trim::pick_nearer 4 -0.02 5 0.01] [amaf::trim::pick_nearer 5 0.01 4 -0.02]
} -result {5 5}

test pick-2 {a tie keeps the first} -body {
    list [amaf::trim::pick_nearer 4 -0.01 5 0.01] [amaf::trim::pick_nearer 5 0.01 4 -0.01]
} -result {4 5}

# BAD CALLBACKS

test callback-1 {a callback that returns garbage fails} -body {
    amaf::trim::run {apply {{vcal frequencies via} { lmap f $frequencies { string cat x } }}}
} -returnCodes error -match glob -result {*non-numeric*}

test callback-2 {a callback that returns too few gains fails} -body {
    amaf::trim::run {apply {{vcal frequencies via} { list 0.0 -1.0 }}}
} -returnCodes error -match glob -result {*gains for*}

test callback-3 {a failed simulation stops the trim} -body {
    amaf::trim::run {apply {{vcal frequencies via} { error "ngspice failed" }}}
} -returnCodes error -result {ngspice failed}

test callback-4 {a part whose cutoff ignores Vcal fails} -body {
    amaf::trim::run {apply {{vcal frequencies via} {
        lmap f $frequencies { expr {-10.0 * log10(1 + ($f / 5.0e6) ** 10)} }
    }}}
} -returnCodes error -match glob -result {*does not rise*}

test callback-5 {a cutoff that fits no code fails} -body {
    part::power_up 0.0 1.0
    amaf::trim::run {apply {{vcal frequencies via} {
        foreach point $via {
            part::code $point
        }
        set fc [part::cutoff $vcal]
        if {$vcal > 1.64 && $vcal < 1.67} {
            set fc [expr {1.05 * $fc}]
        }
        lmap f $frequencies { expr {-10.0 * log10(1 + ($f / $fc) ** 10)} }
    }}}
} -returnCodes error -match glob -result {*fits neither code 4 nor code 5*}

test options-1 {an unknown option fails} -body {
    amaf::trim::run part::measure -speed 2
} -returnCodes error -match glob -result {unknown option -speed}

cleanupTests
