# Trims at 3.3 V and 27 C, then takes the gain and phase at 4.43 MHz with the video input held at
# levels from black to white.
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

# LEVELS
# Black at vref - 0.2 V to white at vref + 0.5 V in one deck, from the blanking level's operating
# point at the corner with Vcal held. Each level's operating point starts from the last one. The
# input level reaches no comparator, so each level has one operating point.
set levels {0 -0.1 -0.2 0.1 0.2 0.3 0.4 0.5}
set control ".options keepopinfo\n.control\n"
foreach level $levels {
    set name dgdp_level_[string map {- m . p} $level]
    append control "  alter vsig dc=[expr {0.5 + $level}]\n"
    append control "  ac lin 3 4.42e6 4.44e6\n  let gain = v(outp)-v(outn)\n  wrdata $name.txt gain\n"
    if {$level == 0} {
        append control "  setplot op1\n  print all > @TAG@_op.txt\n"
    }
}
append control ".endc\n"
amaf::filter::run_whole dgdp $vcal [amaf::bench::env SIGNOFF_VDD] {} 0 $control
set files {}
foreach level {-0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5} {
    set path [file join [amaf::bench::workdir] dgdp_level_[string map {- m . p} $level].txt]
    # a point away from the working one shows as a gain near zero at 4.43 MHz
    lassign [lindex [amaf::bench::read_complex $path] 1] frequency re im
    if {hypot($re, $im) < 0.1} {
        error "gain [expr {hypot($re, $im)}] at $frequency Hz, level $level: not the working point"
    }
    lappend files $path
}

# FIGURES
set figures [amaf::measure::run dgdp {*}$files --freq 4.43e6]
amaf::bench::figure dg_pct [dict get $figures dg_pct]
amaf::bench::figure dp_deg [dict get $figures dp_deg]
amaf::bench::figure vcal_v $vcal
