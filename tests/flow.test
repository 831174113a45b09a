package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow amaf_enc_flow.tcl]

# SAMPLE REPORTS
# The corner report of the flow run on the encoder, as written by report_checks -format end.
set sample {Corner: slow
min_delay/hold group code

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
c2 (output)                             0.0000    0.2726    0.2726 (MET)

max_delay/setup group code

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
c0 (output)                            16.0000    4.6997   11.3003 (MET)

Corner: fast
min_delay/hold group code

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
c2 (output)                             0.0000    0.1111    0.1111 (MET)

max_delay/setup group code

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
c0 (output)                            16.0000    4.2856   11.7144 (MET)
}

# Builds a report from corner -> {setup {slack ...} hold {slack ...}}, one endpoint a slack.
proc report {corners} {
    set lines {}
    dict for {corner checks} $corners {
        lappend lines "Corner: $corner"
        dict for {check slacks} $checks {
            set delay [expr {$check eq "setup" ? "max" : "min"}]
            lappend lines "${delay}_delay/$check group code" "" \
                "                                      Required    Actual" \
                "Endpoint                                 Delay     Delay     Slack" \
                [string repeat - 66]
            set index 0
            foreach slack $slacks {
                set status [expr {[string index $slack 0] eq "-" ? "VIOLATED" : "MET"}]
                lappend lines [format "c%d (output)  %10s  %8s  %8s (%s)" $index 0.0000 1.0000 \
                    $slack $status]
                incr index
            }
            lappend lines ""
        }
    }
    join $lines \n
}

proc figures {text} {
    set slacks [amaf::flow::corner_slacks $text]
    list [amaf::flow::worst $slacks slow] [amaf::flow::worst $slacks fast]
}

# 1 when each figure is within 1 ps of its expected value
proc near {figures expected} {
    foreach figure $figures value $expected {
        if {abs($figure - $value) > 1e-3} { return 0 }
    }
    return 1
}

# KNOWN ANSWERS
# In the sample both corners' figures are their hold slacks.

test known-1 {sample report gives the hold slack of each corner} -body {
    near [figures $sample] {0.2726 0.1111}
} -result 1

test known-2 {sample report keeps setup and hold apart} -body {
    set slacks [amaf::flow::corner_slacks $sample]
    near [list [dict get $slacks slow setup] [dict get $slacks fast setup]] {11.3003 11.7144}
} -result 1

test known-3 {a violated hold keeps its sign} -body {
    near [figures [report {slow {setup 11.3003 hold 0.2726} fast {setup 11.7144 hold -0.0420}}]] \
        {0.2726 -0.0420}
} -result 1

test known-4 {the router's last count stands} -body {
    set log "\[INFO DRT-0199\]   Number of violations = 12.\n"
    append log "\[INFO DRT-0199\]   Number of violations = 3.\n"
    append log "\[INFO DRT-0198\] Complete detail routing.\n"
    amaf::flow::route_violations $log
} -result 3

test known-5 {a clean route reads zero only from its own line} -body {
    amaf::flow::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -result 0

# WORST PICK

test worst-1 {lower of two setup endpoints, in both orders} -body {
    list [near [figures [report {slow {setup {9.50 2.25} hold 3.00} fast {setup 8.00 hold 4.00}}]] \
            {2.25 4.0}] \
        [near [figures [report {slow {setup {2.25 9.50} hold 3.00} fast {setup 8.00 hold 4.00}}]] \
            {2.25 4.0}]
} -result {1 1}

test worst-2 {lower of setup and hold, in both orders} -body {
    list [near [figures [report {slow {setup 1.50 hold 0.75} fast {setup 0.50 hold 1.25}}]] \
            {0.75 0.5}] \
        [near [figures [report {slow {hold 0.75 setup 1.50} fast {hold 1.25 setup 0.50}}]] \
            {0.75 0.5}]
} -result {1 1}

test worst-3 {corners in either order} -body {
    near [figures [report {fast {setup 6.00 hold 0.20} slow {setup 5.00 hold 0.40}}]] {0.4 0.2}
} -result 1

# MISSING OR GARBLED INPUT

test missing-1 {empty report fails} -body {
    figures ""
} -returnCodes error -match glob -result {no setup slack for corner slow}

test missing-2 {report without the fast corner fails} -body {
    figures [report {slow {setup 11.30 hold 0.27}}]
} -returnCodes error -match glob -result {no setup slack for corner fast}

test missing-3 {corner without its hold section fails} -body {
    figures [report {slow {setup 11.30 hold 0.27} fast {setup 11.70}}]
} -returnCodes error -match glob -result {no hold slack for corner fast}

test missing-4 {report with no paths fails} -body {
    figures "Corner: slow\nNo paths found.\n"
} -returnCodes error -match glob -result {unparsed line*No paths found*}

test missing-5 {missing report file fails} -body {
    amaf::flow::read_text /nonexistent/6_corner_slack.rpt
} -returnCodes error -match glob -result {missing flow output*}

test missing-6 {route log without a count fails} -body {
    amaf::flow::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {no violation count*}

test garbled-1 {garbled slack fails} -body {
    figures [string map {11.3003 11.3O03} $sample]
} -returnCodes error -match glob -result {not a decimal number*}

test garbled-2 {NaN slack fails} -body {
    figures [string map {0.1111 nan} $sample]
} -returnCodes error -match glob -result {not a decimal number*}

test garbled-3 {slack and status that disagree fail} -body {
    figures [string map {{0.2726 (MET)} {-0.2726 (MET)}} $sample]
} -returnCodes error -match glob -result {slack and status disagree*}

test garbled-4 {stray line fails} -body {
    figures [string map {{Corner: fast} "Corner: fast\nWarning: 3 unclocked paths"} $sample]
} -returnCodes error -match glob -result {unparsed line*}

test garbled-5 {endpoint ahead of any section fails} -body {
    figures "Corner: slow\nc0 (output)  16.0000  4.6997  11.3003 (MET)\n"
} -returnCodes error -match glob -result {endpoint outside*}

test garbled-6 {garbled violation count fails} -body {
    amaf::flow::route_violations "\[INFO DRT-0199\]   Number of violations = many.\n"
} -returnCodes error -match glob -result {unreadable violation count*}

cleanupTests
