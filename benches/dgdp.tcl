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
# Black at vref - 0.2 V to white at vref + 0.5 V, each level a deck of its own. Newton's method
# failed at most levels when one deck stepped the level with alterparam, so each level starts from
# the solution of its neighbour nearer the blanking level, which the first deck finds from a
# power-up at the corner with Vcal held.
set include [amaf::filter::power_up_nodesets dgdp $vcal 0]
set solutions {}
proc run_level {level include} {
    set tag dgdp_level_[string map {- m . p} $level]
    set body [amaf::bench::top $::vcal 0 $include "DC {vdd}" "DC {vref+$level} AC 1"]
    append body [string map [list @TAG@ $tag] {
.control
  op
  print all > @TAG@_op.txt
  ac lin 3 4.42e6 4.44e6
  let gain = v(outp)-v(outn)
  wrdata @TAG@.txt gain
.endc
}]
    amaf::bench::ngspice [amaf::bench::deck $tag $body]
    set path [file join [amaf::bench::workdir] $tag.txt]
    # a point away from the working one shows as a gain near zero at 4.43 MHz
    lassign [lindex [amaf::bench::read_complex $path] 1] frequency re im
    if {hypot($re, $im) < 0.1} {
        error "gain [expr {hypot($re, $im)}] at $frequency Hz, level $level: not the working point"
    }
    return [list $path [amaf::filter::read_operating_point \
        [file join [amaf::bench::workdir] ${tag}_op.txt] xdut.]]
}
set files {}
foreach chain {{0 0.1 0.2 0.3 0.4 0.5} {-0.1 -0.2}} {
    if {[dict exists $solutions 0]} {
        set include [amaf::filter::write_nodesets dgdp_from_0 [dict get $solutions 0]]
    }
    foreach level $chain {
        lassign [run_level $level $include] path values
        dict set solutions $level $values
        dict set files $level $path
        set include [amaf::filter::write_nodesets dgdp_from_$level $values]
    }
}
set files [lmap level {-0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5} { dict get $files $level }]

# FIGURES
set figures [amaf::measure::run dgdp {*}$files --freq 4.43e6]
amaf::bench::figure dg_pct [dict get $figures dg_pct]
amaf::bench::figure dp_deg [dict get $figures dp_deg]
amaf::bench::figure vcal_v $vcal
