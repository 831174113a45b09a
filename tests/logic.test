package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib logic.tcl]

proc near {a b tolerance} { expr {abs($a - $b) < $tolerance} }

set log {
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
c2_w0               =  2.753956e-09
c1_w0               =  1.650000e-02
c0_w0               =  3.300000e+00
c2_w1               =  3.250000e+00
}

# KNOWN ANSWER

test measures-1 {values in the order asked, whatever the order printed} -body {
    amaf::logic::measures $log {c0_w0 c2_w1 c1_w0}
} -result {3.300000e+00 3.250000e+00 1.650000e-02}

test decode-1 {levels to bits and the level farthest from its rail} -body {
    set decoded [amaf::logic::decode {{0.0 3.3 0.0165} {3.25 0.01 3.3}} 3.3]
    list [dict get $decoded bits] [near [dict get $decoded worst_pct] 1.51515 1e-4]
} -result {{{0 1 0} {1 0 1}} 1}

test decode-2 {the 10 % bounds scale with the supply} -body {
    set low [amaf::logic::decode {{0.32 2.98}} 3.3]
    set high [catch {amaf::logic::decode {{0.32 2.98}} 3.6}]
    list [dict get $low bits] $high
} -result {{{0 1}} 1}

test write-1 {one binary word a line} -setup {
    set path [makeFile {} logic_table.mem]
} -body {
    amaf::logic::write_table $path {{0 1 1} {1 0 0}}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set text
} -cleanup {
    removeFile logic_table.mem
} -result "011\n100\n"

# WORST PICK

test worst-1 {a high level short of its rail beats a low one} -body {
    near [dict get [amaf::logic::decode {{0.03 3.2}} 3.3] worst_pct] 3.0303 1e-3
} -result 1

test worst-2 {the same pick with the rows swapped} -body {
    near [dict get [amaf::logic::decode {{3.2 0.03} {0.0 3.3}} 3.3] worst_pct] 3.0303 1e-3
} -result 1

test worst-3 {a low level above ground beats a high one} -body {
    set first [dict get [amaf::logic::decode {{0.2 3.28}} 3.3] worst_pct]
    set second [dict get [amaf::logic::decode {{3.28} {0.2}} 3.3] worst_pct]
    list [near $first 6.0606 1e-3] [near $second 6.0606 1e-3]
} -result {1 1}

# MISSING OR GARBLED

test garbled-1 {a missing measure fails} -body {
    amaf::logic::measures $log {c0_w0 c0_w1}
} -returnCodes error -match glob -result {*c0_w1 missing*}

test garbled-2 {a failed measure fails} -body {
    amaf::logic::measures "c0_w1 = failed\n" {c0_w1}
} -returnCodes error -match glob -result {*not a finite number*}

test garbled-3 {a NaN measure fails} -body {
    amaf::logic::measures "c0_w1 = nan\n" {c0_w1}
} -returnCodes error -match glob -result {*not a finite number*}

test garbled-4 {a measure printed twice fails} -body {
    amaf::logic::measures "c0_w1 = 0\nc0_w1 = 3.3\n" {c0_w1}
} -returnCodes error -match glob -result {*printed twice*}

test garbled-5 {a level between the rails fails} -body {
    amaf::logic::decode {{0.0 1.65 3.3}} 3.3
} -returnCodes error -match glob -result {*not within 10 % of a rail*}

test garbled-6 {a short row fails} -body {
    amaf::logic::decode {{0.0 3.3 3.3} {0.0 3.3}} 3.3
} -returnCodes error -match glob -result {*row 1 holds 2 levels*}

test garbled-7 {no rows fail} -body {
    amaf::logic::decode {} 3.3
} -returnCodes error -match glob -result {*no output levels*}

test garbled-8 {a missing supply fails} -body {
    amaf::logic::decode {{0.0}} {}
} -returnCodes error -match glob -result {*not a positive voltage*}

test garbled-9 {a NaN level fails} -body {
    amaf::logic::decode {{0.0 NaN}} 3.3
} -returnCodes error -match glob -result {*not a finite number*}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
