# WHOLE-FILTER MEASUREMENTS
# Shared by the filter, main and dgdp benches: the trim callback, the AC and noise decks, and
# the read-back of the tuning code.

namespace eval amaf::filter {
    variable calls 0
    # last whole-filter operating point for each supply, condition override and range: its Vcal,
    # code and node voltages
    variable points {}
    # key of the point that the part holds now
    variable current {}
    # node voltages of the last point of each code, under the same keys
    variable codes {}
    # least distance of vhalf from every comparator tap at which a DC point is unique
    variable clearance 0.020
    # the same before the taps are known, from their nominal levels
    variable nominal_clearance 0.030
    # cleared when an operating point from scratch fails to solve, as at ff: the rest of the
    # run then powers up by transients
    variable scratch 1
    # solver of the transients and measurements of the attempt under way, and the time that
    # its transients hold the new Vcal for (empty: their own)
    variable solver {}
    variable hold {}
}

# OPERATING POINTS
# A comparator whose input sits more than 20 mV from its tap at vhalf (the tuning bench puts its
# trip points 7 to 9 mV either side at tt) has one DC state, so at such a Vcal the whole filter has one operating point and
# the measurement's own operating point is taken as it is: from scratch at a power-up, and at
# the same conditions from the last point of the code that the taps give. Newton fails from a
# point of another code, so a code change is made by a short transient first. Every such point
# is checked against the taps that it solves for. Anywhere else the state depends on how the part got there, so a
# power-up is a transient of the whole deck with Vcal held, a move at the same conditions is a
# transient through the points of via, as a trim on silicon would make it, and the measurement's
# operating point starts from the transient's end and must hold its code.
# Analyses that a control section runs, in order
proc amaf::filter::analyses {control} {
    lmap {line name} [regexp -all -inline -line {^\s*(op|ac|sp|noise|tran|dc)\s} $control] { set name }
}

# Operating point from scratch, for a Vcal clear of every threshold, in a deck of its own: every
# analysis of a deck takes its own operating point from the nodesets, which from scratch means
# gmin stepping each time, and the S-parameter ports stopped gmin and source stepping from
# scratch. KLU solved the point at tt where Sparse failed, and Sparse at ss_cold where KLU
# failed, so KLU goes first and Sparse second.
proc amaf::filter::power_up {tag vcal override range} {
    foreach solver {{} sparse} {
        set body [amaf::bench::top $vcal $range]
        append body [string map [list @TAG@ $tag @SOLVER@ $solver] {
* Newton from scratch goes on to gmin stepping after the default 100 iterations.
.options itl1=100 @SOLVER@
.control
  op
  print all > @TAG@_power_up_op.txt
.endc
}]
        set deck [amaf::bench::deck ${tag}_power_up $body $override]
        if {![catch {amaf::bench::ngspice $deck} message options]} {
            return [read_operating_point [file join [amaf::bench::workdir] ${tag}_power_up_op.txt] xdut.]
        }
        if {$solver ne {}} {
            return -options $options $message
        }
        file rename -force [file rootname $deck].log [file rootname $deck]_klu.log
    }
}

# A power-up transient, for a Vcal near a threshold.
proc amaf::filter::seed {tag vcal override range} {
    variable hold
    set stop [expr {$hold eq {} ? 12e-6 : $hold}]
    set body [amaf::bench::top $vcal $range {} {PWL(0 0 0.1u {vdd})}]
    append body [string map [list @TAG@ $tag @STOP@ $stop @FROM@ [expr {$stop - 0.2e-6}]] {
.control
  tran @STEP@ @STOP@ @FROM@ @STEP@
  set wr_singlescale
  set wr_vecnames
  wrdata @TAG@_seed_state.txt all
.endc
}]
    transient ${tag}_seed $body $override
    whole_nodes [read_last_point [file join [amaf::bench::workdir] ${tag}_seed_state.txt]]
}

# Vcal ramps at 0.2 V/us from the last point through each point of via, holding 0.5 us at each,
# and holds 2 us at the new value. The last point's solution gives the start.
# With fast set the new Vcal is clear of every threshold, so only the comparators' new states are
# wanted from the transient and the operating point that follows settles the rest: Vcal then
# ramps at 1 V/us and holds 0.2 us at each point and 0.5 us at the end.
proc amaf::filter::move {tag from via vcal nodes override range {fast 0}} {
    variable hold
    lassign [expr {$fast ? {1e6 0.05e-6 0.2e-6 0.5e-6} : {0.2e6 0.1e-6 0.5e-6 2e-6}}] rate shortest pause end
    if {$hold ne {}} {
        set end $hold
    }
    set time 0.2e-6
    set pwl [list 0 $from $time $from]
    set level $from
    foreach point [concat $via [list $vcal]] wait [concat [lrepeat [llength $via] $pause] $end] {
        set time [expr {$time + max($shortest, abs($point - $level) / $rate)}]
        lappend pwl [format %.4g $time] $point
        set time [expr {$time + $wait}]
        lappend pwl [format %.4g $time] $point
        set level $point
    }
    set body [amaf::bench::top $from $range [write_nodesets ${tag}_from $nodes]]
    set body [string map [list "Vcal calsrc 0 {vcal}" "Vcal calsrc 0 PWL($pwl)"] $body]
    append body [string map [list @STOP@ [format %.4g $time] \
        @FROM@ [format %.4g [expr {$time - 0.1e-6}]] @TAG@ $tag] {
* The bias stops with "timestep too small" at comparator edges under the default abstol.
.options abstol=1e-13
.control
  tran @STEP@ @STOP@ @FROM@ @STEP@
  set wr_singlescale
  set wr_vecnames
  wrdata @TAG@_move_state.txt all
.endc
}]
    transient ${tag}_move $body $override
    whole_nodes [read_last_point [file join [amaf::bench::workdir] ${tag}_move_state.txt]]
}

# The other range at the same Vcal and code. The range switches change no comparator input, so
# the new range's operating point starts from the last one and needs no power-up; the range
# bench shows the transient of a range edge itself.
proc amaf::filter::switch_range {tag vcal to_range} {
    variable points
    variable codes
    variable current
    if {$current eq {}} {
        error "no operating point to switch the range from"
    }
    lassign $current vdd override range
    if {$range == $to_range} {
        error "the part is already in range $range"
    }
    set point [dict get $points $current]
    if {abs([dict get $point vcal] - $vcal) > 1e-9} {
        error "the last point is at Vcal [dict get $point vcal] V, not $vcal V"
    }
    # The range drivers start at the new range's logic levels: held at the old range, they sent
    # the operating point into gmin stepping.
    set nodes [dict get $point nodes]
    set high [expr {$to_range ? $vdd : 0.0}]
    set low [expr {$to_range ? 0.0 : $vdd}]
    dict set nodes xdut.xladder.ra $low
    dict set nodes xdut.xladder.rng $high
    dict set nodes xdut.xladder.rngb $low
    dict set point nodes $nodes
    set key [list $vdd $override $to_range]
    dict set points $key $point
    dict set codes $key [dict get $point code] $nodes
    set current $key
    return [dict get $point code]
}

# Whole-filter transients stop with "timestep too small" in the bias at some comparator, logic
# and supply edges, at steps that depend on the ramp (a power-up at 20 ns in the nominal part
# at tt), so a run that stops is run once more at 7 ns.
proc amaf::filter::transient {name body override} {
    variable solver
    foreach step {20n 7n} {
        set deck [amaf::bench::deck $name "[string map [list @STEP@ $step] $body]$solver" $override]
        if {![catch {amaf::bench::ngspice $deck} message]} {
            return
        }
        set handle [open [file rootname $deck].log]
        set text [read $handle]
        close $handle
        if {$step eq "7n" || [string first "timestep too small" [string tolower $text]] < 0} {
            error $message
        }
        file rename -force [file rootname $deck].log [file rootname $deck]_20n.log
    }
}

proc amaf::filter::whole_nodes {values} {
    set nodes {}
    dict for {node value} $values {
        if {[string match xdut.* $node]} {
            dict set nodes $node $value
        }
    }
    return $nodes
}

# Node voltages at the last time point of a wrdata file with a single scale and vector names.
proc amaf::filter::read_last_point {path} {
    if {![file exists $path]} {
        error "missing transient state $path"
    }
    set handle [open $path]
    set names {}
    set last {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {$names eq {}} {
            set names $line
            continue
        }
        set last $line
    }
    close $handle
    if {$last eq {} || [llength $last] != [llength $names]} {
        error "unparsed transient state in $path"
    }
    set values {}
    foreach name $names value $last {
        if {![string is double -strict $value]} {
            error "unparsed value $value in $path"
        }
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            set name $node
        }
        if {[string first # $name] >= 0 || [string match n.* $name] || $name eq "time"} continue
        dict set values [string tolower $name] $value
    }
    if {[dict size $values] < 20} {
        error "transient state $path holds only [dict size $values] nodes"
    }
    return $values
}

# Node voltages printed by "print all", as a dict; device-internal nodes and branch currents are
# left out.
proc amaf::filter::read_operating_point {path prefix} {
    if {![file exists $path]} {
        error "missing operating point $path"
    }
    set handle [open $path]
    set values {}
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*([^\s=]+)\s*=\s*(\S+)\s*$} $line -> node value]
                || ![string is double -strict $value]} {
            close $handle
            error "unparsed operating point in $path: $line"
        }
        if {[string first # $node] >= 0 || [string match n.* $node]} continue
        if {$prefix ne {} && ![string match $prefix* $node]} continue
        dict set values $node $value
    }
    close $handle
    if {[dict size $values] < 20} {
        error "operating point $path holds only [dict size $values] nodes"
    }
    return $values
}

proc amaf::filter::write_nodesets {tag values} {
    set path [file join [amaf::bench::workdir] ${tag}_nodesets.inc]
    set out [open $path w]
    dict for {node value} $values {
        puts $out ".nodeset v($node)=$value"
    }
    close $out
    return ".include $path"
}

# Least distance of vhalf from a tap, and the code that the taps give, at the operating point of
# nodes, or with vhalf scaled as the divider would scale it at another Vcal.
proc amaf::filter::taps {nodes {scale 1.0}} {
    if {![dict exists $nodes xdut.xtune.vhalf]} {
        error "no xdut.xtune.vhalf in the whole-filter state"
    }
    set vhalf [expr {[dict get $nodes xdut.xtune.vhalf] * $scale}]
    set least Inf
    set code 0
    foreach index {1 2 3 4 5 6 7} {
        set name xdut.xtune.tap$index
        if {![dict exists $nodes $name]} {
            error "no $name in the whole-filter state"
        }
        set tap [dict get $nodes $name]
        set least [expr {min($least, abs($vhalf - $tap))}]
        if {$vhalf > $tap} {
            incr code
        }
    }
    list $least $code
}

proc amaf::filter::nominal_clear {vcal} {
    variable nominal_clearance
    foreach index {1 2 3 4 5 6 7} {
        if {abs($vcal / 2.0 - (0.25 + 0.125 * $index)) < $nominal_clearance} {
            return 0
        }
    }
    return 1
}

# CODE
# Code from node voltages. A comparator output or code line more than a tenth of the supply
# from both rails is undecided and fails the run.
proc amaf::filter::code_of {nodes vdd} {
    foreach index {1 2 3 4 5 6 7} {
        set name xdut.xtune.t$index
        if {![dict exists $nodes $name]} {
            error "no $name in the whole-filter state"
        }
        set level [dict get $nodes $name]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "comparator $index undecided at [format %.3f $level] V"
        }
    }
    set code 0
    foreach bit {c0 c1 c2} weight {1 2 4} {
        if {![dict exists $nodes xdut.$bit]} {
            error "no xdut.$bit in the whole-filter state"
        }
        set level [dict get $nodes xdut.$bit]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error "code line $bit undecided at [format %.3f $level] V"
        }
        if {$level > $vdd / 2} {
            incr code $weight
        }
    }
    return $code
}

# Power-up, or a move at the same conditions, then the operating point and the analyses of
# control, which must write the operating point to @TAG@_op.txt. fixture is a string map of the
# measurement deck's fixture. Returns the ngspice log and keeps the new point.
proc amaf::filter::run_whole {tag vcal vdd override range control {via {}} {fixture {}}} {
    variable points
    variable codes
    variable current
    variable clearance
    variable scratch
    variable solver
    variable hold
    set key [list [expr {double($vdd)}] $override $range]
    set last {}
    if {[dict exists $points $key] && ($current eq $key || $via eq {})} {
        set last [dict get $points $key]
    }

    # A point taken as unique that fails to solve, or that its own taps do not confirm, is made
    # again by the transient. A transient point whose operating point fails is made once more on
    # Sparse with Vcal held for 40 us: near the bottom of a segment the residue loop settles in
    # tens of us, and in two mismatch samples the operating point from the end of a 2 us hold
    # there failed under either solver, while from the end of a 38 us hold it solved at once.
    foreach attempt {direct transient settled} {
        set direct [expr {$attempt eq "direct"}]
        set solver [expr {$attempt eq "settled" ? ".options sparse\n" : {}}]
        set hold [expr {$attempt eq "settled" ? 40e-6 : {}}]
        if {$last ne {} && $via eq {} && abs([dict get $last vcal] - $vcal) < 1e-9} {
            set path stored
        } elseif {$last ne {} && $current eq $key} {
            lassign [taps [dict get $last nodes] [expr {$vcal / [dict get $last vcal]}]] least code
            set clear [expr {$direct && $least >= $clearance}]
            set path [expr {$clear && [dict exists $codes $key $code] ? "code" : "move"}]
        } elseif {$direct && $scratch && $via eq {} && [nominal_clear $vcal]} {
            set path scratch
        } else {
            set path seed
        }

        # settled empty: the code is checked against the point's taps
        set settled {}
        set failed [catch {
            switch $path {
                stored {
                    set nodes [dict get $last nodes]
                    set settled [dict get $last code]
                }
                code {
                    set nodes [dict get $codes $key $code]
                }
                move {
                    set nodes [move $tag [dict get $last vcal] $via $vcal [dict get $last nodes] \
                        $override $range $clear]
                    set settled [code_of $nodes $vdd]
                }
                scratch {
                    set nodes [power_up $tag $vcal $override $range]
                }
                seed {
                    if {$via eq {}} {
                        set nodes [seed $tag $vcal $override $range]
                    } else {
                        set nodes [seed $tag [lindex $via 0] $override $range]
                        set nodes [move $tag [lindex $via 0] [lrange $via 1 end] $vcal $nodes $override $range]
                    }
                    set settled [code_of $nodes $vdd]
                }
            }

            set body [amaf::bench::top $vcal $range [write_nodesets $tag $nodes]]
            set body [string map $fixture $body]
            append body [string map [list @TAG@ $tag] $control]
            if {$solver ne {} && [string first ".options sparse" $control] < 0} {
                append body $solver
            }
            set log [amaf::bench::ngspice [amaf::bench::deck $tag $body $override]]
            set nodes [read_operating_point [file join [amaf::bench::workdir] ${tag}_op.txt] xdut.]
            set code [code_of $nodes $vdd]
        } message options]
        if {$failed && ($attempt eq "settled" || $path eq "stored")} {
            set solver {}
            set hold {}
            return -options $options $message
        }
        if {!$failed && $settled ne {}} {
            if {$code != $settled} {
                set solver {}
                set hold {}
                error "operating point at Vcal $vcal V holds code $code, the settled transient code $settled"
            }
            break
        }
        if {!$failed} {
            lassign [taps $nodes] least expected
            if {$least >= $clearance && $code == $expected} {
                break
            }
            set message [format "vhalf %.1f mV from a tap, code %d against %d from the taps" \
                [expr {$least * 1e3}] $code $expected]
        }
        if {$failed && $path eq "scratch"} {
            set scratch 0
        }
        puts [format "operating point at Vcal %.4f V (%s): %s, so it is made again%s" $vcal $attempt \
            [lindex [split $message \n] 0] [expr {$direct ? " from a transient" : " from a longer one on Sparse"}]]
        foreach suffix {{} _power_up} {
            set log_path [file join [amaf::bench::workdir] ${tag}${suffix}.log]
            if {[file exists $log_path]} {
                file rename -force $log_path [file join [amaf::bench::workdir] ${tag}${suffix}_${attempt}.log]
            }
        }
    }
    set solver {}
    set hold {}
    set current $key
    dict set points $key [dict create vcal $vcal code $code nodes $nodes]
    dict set codes $key $code $nodes
    return $log
}

# The part is switched off: the next run at any conditions powers up.
proc amaf::filter::power_down {} {
    variable points {}
    variable codes {}
    variable current {}
}

proc amaf::filter::code {} {
    variable points
    variable current
    dict get $points $current code
}

proc amaf::filter::vfine {} {
    variable points
    variable current
    dict get $points $current nodes xdut.vfine
}

# Linear in log frequency between sweep points; a frequency outside the sweep fails.
proc amaf::filter::interpolate {pairs f} {
    set previous {}
    foreach {frequency gain} $pairs {
        if {abs($frequency / $f - 1) < 1e-9} {
            return $gain
        }
        if {$previous ne {} && $frequency > $f} {
            lassign $previous f0 g0
            set fraction [expr {log($f / $f0) / log($frequency / $f0)}]
            return [expr {$g0 + $fraction * ($gain - $g0)}]
        }
        set previous [list $frequency $gain]
    }
    error "frequency $f lies outside the measured sweep"
}

# TRIM CALLBACK
# Gain in dB at the requested frequencies, at 3.3 V and 27 C. Each step prints one line. The
# sweep ends at 10^7.02 Hz, so that its points are those of the corner's sweep to 100 MHz.
proc amaf::filter::trim_measure {vcal frequencies via} {
    variable calls
    incr calls
    set start [clock milliseconds]
    set tag trim_[format %03d $calls]
    set control {
.options keepopinfo
.control
  ac dec 100 1e5 1.0471285481e7
  let gain = v(outp)-v(outn)
  wrdata @TAG@.txt gain
  setplot op1
  print all > @TAG@_op.txt
.endc
}
    run_whole $tag $vcal 3.3 [amaf::bench::trim_conditions] 0 $control $via
    set pairs [amaf::bench::gain_db_pairs [file join [amaf::bench::workdir] $tag.txt]]
    set gains [lmap f $frequencies { interpolate $pairs $f }]
    set route [expr {$via eq {} ? "" : " from [join [lmap point $via { format %.4f $point }] {, }] V"}]
    puts [format "trim step %d: Vcal %.4f V%s, code %d, vfine %.4f V, cutoff %.4f MHz, %.1f s" \
        $calls $vcal $route [code] [vfine] [expr {[amaf::trim::cutoff $frequencies $gains] / 1e6}] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $gains
}

# The trim's best Vcal is used even when the target lies between two codes' windows, and its
# error is printed beside it.
proc amaf::filter::trim {} {
    variable calls 0
    power_down
    set result [amaf::trim::run amaf::filter::trim_measure -target 5.88e6]
    dict for {name bracket} [dict get $result edges] {
        lassign $name edge comparator
        lassign $bracket inside outside
        set where [expr {$outside eq {} ? "beyond [format %.4f $inside] V" : \
            "between [format %.4f $inside] and [format %.4f $outside] V"}]
        puts "trim edge: comparator $comparator [expr {$edge eq "rise" ? "rises" : "falls"}] $where"
    }
    puts [format "trim result: Vcal %.4f V in code %d, cutoff %.4f MHz, %s after %d measurements" \
        [dict get $result vcal] [dict get $result segment] [expr {[dict get $result fc] / 1e6}] \
        [dict get $result status] [dict get $result calls]]
    if {[amaf::bench::trim_conditions] ne {}} {
        power_down
    }
    return $result
}

# MEASUREMENT AT THE CORNER
# Full-range AC, 100 kHz to 100 MHz, at the corner's supply and temperature with Vcal held.
proc amaf::filter::response {tag vcal range} {
    run_whole $tag $vcal [amaf::bench::env SIGNOFF_VDD] {} $range {
.options keepopinfo
.control
  ac dec 100 1e5 1e8
  let gain = v(outp)-v(outn)
  wrdata @TAG@.txt gain
  setplot op1
  print all > @TAG@_op.txt
.endc
}
    return [list [file join [amaf::bench::workdir] $tag.txt] [code]]
}

# Output noise density over 100 Hz to 100 MHz, from the full-range point at the same Vcal.
proc amaf::filter::noise {tag vcal} {
    run_whole $tag $vcal [amaf::bench::env SIGNOFF_VDD] {} 0 {
* ngspice runs no noise analysis under KLU
.options sparse
.control
  op
  print all > @TAG@_op.txt
  noise v(outp,outn) vsig dec 20 100 1e8
  setplot noise1
  wrdata @TAG@.txt onoise_spectrum
.endc
}
    return [file join [amaf::bench::workdir] $tag.txt]
}

# Nodesets of a power-up transient at the corner with Vcal held, for benches that write their
# own decks.
proc amaf::filter::power_up_nodesets {tag vcal range} {
    power_down
    set nodes [seed $tag $vcal {} $range]
    code_of $nodes [amaf::bench::env SIGNOFF_VDD]
    write_nodesets ${tag}_seed $nodes
}
