# GRID
set pitch 0.6      ;# metal2 tracks, 0.3 wide
set trunk 0.8      ;# metal3 trunks, 0.4 wide
set gap 1.0        ;# between devices in a row

# NETS WITH A TRUNK
# Every net that leaves its row runs on its own metal3 trunk at the left edge, in this order.
# sa and sb sit nearest the devices with empty slots beside them, because every femtofarad
# there moves the integrator phase.
set trunks {vss vdd ibias inp inn outp outn senp senn vcm vfine c0 c1 c2
    da db pa pb vbp vcasn vcasp srep ta tb xs vcmfb - - sb - - sa}
set quiet {sa sb}
set x0 [expr {[llength $trunks] * $trunk + 2.0}]

proc trunk_x {net} {
    global trunks trunk
    set index [lsearch -exact $trunks $net]
    if {$index < 0} {return ""}
    return [expr {0.5 + $index * $trunk}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

proc via1 {x y} {rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]}

# GENERATED DEVICES
# Reads the device's own .mag to find its contacts, in the cell's coordinates.
proc shapes {def} {
    global written
    if {$def ni $written} {
        writeall force $def
        lappend written $def
    }
    set file [open $def.mag]
    set unit 0.01
    set layer ""
    set found [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set unit [expr {0.01 * $a / $b}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend found $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    return $found
}

# Places a generated device with its lower-left corner at (x, y) and returns its shapes moved there.
proc generate {name generator x y params} {
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    magic::gencell sg13g2::$generator $name {*}$params
    set found [shapes [instance list celldef $name]]
    set left 1e9
    set bottom 1e9
    dict for {layer rects} $found {
        if {$layer in {checkpaint labels properties}} continue
        foreach r $rects {
            set left [expr {min($left, [lindex $r 0])}]
            set bottom [expr {min($bottom, [lindex $r 1])}]
        }
    }
    set moved [dict create]
    dict for {layer rects} $found {
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            dict lappend moved $layer [list [expr {$x1 - $left + $x}] [expr {$y1 - $bottom + $y}] \
                [expr {$x2 - $left + $x}] [expr {$y2 - $bottom + $y}]]
        }
    }
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    dict set moved bbox [list $bx1 $by1 $bx2 $by2]
    return $moved
}

# Contact columns merged by x, left to right: {x bottom top}
proc columns {rects} {
    set merged [dict create]
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set key [format %.3f [expr {($x1 + $x2) / 2}]]
        if {[dict exists $merged $key]} {
            lassign [dict get $merged $key] bottom top
            dict set merged $key [list [expr {min($bottom, $y1)}] [expr {max($top, $y2)}]]
        } else {
            dict set merged $key [list $y1 $y2]
        }
    }
    set result {}
    foreach key [lsort -real [dict keys $merged]] {
        lappend result [list $key {*}[dict get $merged $key]]
    }
    return $result
}

# ROUTING
# A row records its contacts as {net side x y}: side "low" runs to a track below the row,
# "high" to a track above it. Each net gets one metal2 track on each side that it uses.
proc connect {points low high} {
    global pitch quiet
    set tracks [dict create]
    foreach side {low high} {
        set level [expr {$side eq "low" ? $low : $high}]
        set step [expr {$side eq "low" ? -$pitch : $pitch}]
        foreach point [order $points] {
            lassign $point net where x y
            if {$where ne $side} continue
            if {![dict exists $tracks $side,$net]} {
                if {$net in $quiet} {set level [expr {$level + $step}]}
                dict set tracks $side,$net [list $level $x $x]
                set level [expr {$level + $step}]
                if {$net in $quiet} {set level [expr {$level + $step}]}
            }
            lassign [dict get $tracks $side,$net] yt left right
            dict set tracks $side,$net [list $yt [expr {min($left, $x)}] [expr {max($right, $x)}]]
        }
    }
    foreach point $points {
        lassign $point net side x y
        set yt [lindex [dict get $tracks $side,$net] 0]
        rect metal1 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
        via1 $x $yt
    }
    dict for {key track} $tracks {
        lassign $track yt left right
        set net [lindex [split $key ,] 1]
        set xt [trunk_x $net]
        if {$xt ne ""} {
            set left [expr {min($left, $xt)}]
            rect via2 [expr {$xt - 0.15}] [expr {$yt - 0.15}] [expr {$xt + 0.15}] [expr {$yt + 0.15}]
            trunk_reach $net $yt
        }
        rect metal2 [expr {$left - 0.15}] [expr {$yt - 0.15}] [expr {$right + 0.15}] [expr {$yt + 0.15}]
    }
    return $tracks
}

proc trunk_reach {net y} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] bottom top
        dict set reach $net [list [expr {min($bottom, $y)}] [expr {max($top, $y)}]]
    } else {
        dict set reach $net [list $y $y]
    }
}

# Supplies take the tracks nearest the devices, so that no other stub crosses them.
proc order {points} {
    set first {}
    set rest {}
    foreach point $points {
        if {[lindex $point 0] in {vss vdd}} {lappend first $point} else {lappend rest $point}
    }
    return [concat $first $rest]
}

# Track count on each side, so that the row can be stacked before it is drawn
proc sides {points} {
    global quiet
    set count [dict create low {} high {}]
    set extra [dict create low 0 high 0]
    foreach point $points {
        lassign $point net side
        if {$net ni [dict get $count $side]} {
            dict lappend count $side $net
            if {$net in $quiet} {dict incr extra $side 2}
        }
    }
    return [list [expr {[llength [dict get $count low]] + [dict get $extra low]}] \
        [expr {[llength [dict get $count high]] + [dict get $extra high]}]]
}

# MOS ROWS
# A unit is {name type w l nf gate even odd ?x?}: even and odd name the nets of the contact
# columns counted from the left, so an nf=2 unit has "even" outside and "odd" in the middle.
# Units are placed left to right from x, or at their own x if that is further right.
proc mos_units {units x ydev} {
    global gap
    set points {}
    set top $ydev
    foreach unit $units {
        lassign $unit name type w l nf gate even odd at
        if {$at ne ""} {set x [expr {max($x, $at)}]}
        set generator [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        set found [generate $name $generator $x $ydev [list w $w l $l nf $nf guard 0 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0]]
        set contact [expr {$type eq "n" ? "hvndiffc" : "hvpdiffc"}]
        set index 0
        foreach column [columns [dict get $found $contact]] {
            lassign $column xc bottom
            lappend points [list [expr {$index % 2 ? $odd : $even}] low $xc $bottom]
            incr index
        }

        # gate contacts joined above the fingers
        set pads [lsort -real -index 0 [dict get $found polycont]]
        lassign [lindex $pads 0] px1 py1
        lassign [lindex $pads end] - - px2 py2
        rect metal1 [expr {$px1 - 0.05}] $py1 [expr {$px2 + 0.05}] [expr {$py2 + 0.14}]
        lappend points [list $gate high [expr {($px1 + $px2) / 2}] $py2]
        set top [expr {max($top, $py2 + 0.14)}]

        lassign [dict get $found bbox] - - bx2
        set x [expr {$bx2 + $gap}]
    }
    return [list $points $top [expr {$x - $gap}]]
}

# A strip ties the substrate or the well. Its via sits beyond the diffusion, so that no via1
# lands on a contact.
proc tap {left right y well} {
    set net [expr {$well eq "n" ? "vss" : "vdd"}]
    set diff [expr {$well eq "n" ? "hvpsd" : "hvnsd"}]
    set cont [expr {$well eq "n" ? "hvpsc" : "hvnsc"}]
    rect $diff $left $y $right [expr {$y + 1.0}]
    rect $cont [expr {$left + 0.3}] [expr {$y + 0.3}] [expr {$right - 0.3}] [expr {$y + 0.7}]
    rect metal1 [expr {$left - 1.2}] [expr {$y + 0.3}] [expr {$left + 0.3}] [expr {$y + 0.7}]
    connect [list [list $net high [expr {$left - 0.9}] [expr {$y + 0.5}]]] 0 [expr {$y + 0.5}]
}

proc mos_row {units y well} {
    global x0 pitch
    set columns {}
    foreach unit $units {
        foreach net [lrange $unit 6 7] {lappend columns [list $net low]}
    }
    lassign [sides $columns] nlow
    set ydev [expr {$y + $nlow * $pitch + 1.0}]
    lassign [mos_units $units $x0 $ydev] points top right
    lassign [sides $points] nlow nhigh
    connect $points [expr {$ydev - 1.0}] [expr {$top + 0.8}]
    set yt [expr {$top + 0.8 + $nhigh * $pitch + 0.4}]
    tap $x0 $right $yt $well
    if {$well eq "p"} {
        rect nwell [expr {$x0 - 0.7}] [expr {$ydev - 0.7}] [expr {$right + 0.7}] [expr {$yt + 1.7}]
    }
    return [expr {$yt + 1.0 + 1.2}]
}

# UNITS
proc interleave {prefix pattern body} {
    set result {}
    set index 0
    foreach letter [split $pattern ""] {
        lappend result [list ${prefix}_$index {*}[dict get $body $letter]]
        incr index
    }
    return $result
}

load amaf_gm -silent
set written {}
set reach [dict create]
set y 0.0

# sinks and every ibias mirror, the two 300 uA sinks in common centroid
set row [interleave xms ABBAABBAABBA {A {n 10 2 2 ibias vss sa} B {n 10 2 2 ibias vss sb}}]
lappend row {xmb0 n 4 2 1 ibias ibias vss} {xmb1 n 4 2 1 ibias vbp vss} {xmr2 n 10 2 1 ibias srep vss} \
    {xmq0 n 2 2 1 ibias vcasp vss} {xmf1 n 8 2 1 ibias ta vss} {xmf2 n 8 2 1 ibias tb vss}
set y [mos_row $row $y n]

# input pair, common centroid, with the fine-tune triode and the cascode replica
set row [interleave xm ABBAABBA {A {n 10 0.6 2 inp da sa} B {n 10 0.6 2 inn db sb}}]
lappend row {xmt n 2 4 1 vfine sa sb} {xmr1 n 5.33 0.6 1 vcm vdd srep}
set y [mos_row $row $y n]

# DEGENERATION ARRAY
# Bars are {top bottom length}. The sa-side and sb-side halves mirror about the centre, and the
# split branches (RD3/RD4, RD5/RD6) also share one centroid between their own halves. Every
# branch ends at the top, and its switch sits beside the array on the same tracks. Wired
# through the trunks, those ends carried 22 to 42 fF each and led the phase by 1.2 degrees at
# code 0 and ss_cold.
set dummy {vss vss 14.22}
set bars [list $dummy $dummy \
    {sa r5a1 14.22} {sa r3a 14.26} {sb r5b1 14.22} {sb r3b 14.26} \
    {r5a2 r5a1 14.22} {r5b2 r5b1 14.22} {m2a sa 14.4} {sa r0m 16.76} \
    {sb r0m 16.76} {m2b sb 14.4} {r5b2 r5b3 14.22} {r5a2 r5a3 14.22} \
    {m1b r3b 14.26} {m0b r5b3 14.22} {m1a r3a 14.26} {m0a r5a3 14.22} \
    $dummy $dummy]
set ends {}
foreach bar $bars {lappend ends [list [lindex $bar 0] high] [list [lindex $bar 1] low]}
lassign [sides $ends] nlow nhigh
set ybar [expr {$y + $nlow * $pitch + 10.0}]
set x $x0
set points {}
set index 0
foreach bar $bars {
    lassign $bar high low length
    set found [generate xrd$index rppd $x [expr {$ybar - $length / 2 - 0.43}] \
        [list w 1 l $length bar 0 guard 0 vias 0]]
    set heads [lsort -real -index 1 [dict get $found polycont]]
    lassign [lindex $heads 0] hx1 hy1 hx2
    lappend points [list $low low [expr {($hx1 + $hx2) / 2}] $hy1]
    lassign [lindex $heads end] hx1 - hx2 hy2
    lappend points [list $high high [expr {($hx1 + $hx2) / 2}] $hy2]
    lassign [dict get $found bbox] - - bx2
    set x [expr {$bx2 + 1.0}]
    incr index
}
set right [expr {$x - 1.0}]

# switches beside the array, over its top tracks
set ysw [expr {$ybar + 9.4 + $nhigh * $pitch + 0.6}]
set switches {{xsw2 n 10 0.45 2 c2 m2a m2b} {xsw1 n 10 0.45 1 c1 m1b m1a} {xsw0 n 5 0.45 1 c0 m0b m0a}}
lassign [mos_units $switches [expr {$right + 1.5}] $ysw] found top right
foreach point $found {
    lassign $point net side px py
    if {$side eq "low"} {lappend points [list $net high $px $py]} else {lappend gates $point}
}
set tracks [connect $points [expr {$ybar - 9.4}] [expr {$ybar + 9.4}]]
connect $gates 0 [expr {$top + 0.8}]
set yt [expr {$top + 0.8 + 3 * $pitch + 0.4}]
tap $x0 $right $yt n

# CC
# Top plate to sa through TopMetal1, bottom plate to sb, each down a staggered via stack onto
# its metal2 track, which is stretched to the stack.
proc via_stack {x y top} {
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.8}] [expr {$y + 0.2}]
    rect via3 [expr {$x + 0.45}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
    rect metal4 [expr {$x + 0.4}] [expr {$y - 0.2}] [expr {$x + 1.4}] [expr {$y + 0.2}]
    rect via4 [expr {$x + 1.05}] [expr {$y - 0.15}] [expr {$x + 1.35}] [expr {$y + 0.15}]
    if {$top} {
        rect metal6 [expr {$x + 0.77}] [expr {$y - 1.05}] [expr {$x + 2.87}] [expr {$y + 1.05}]
        rect via5 [expr {$x + 1.22}] [expr {$y - 0.6}] [expr {$x + 2.42}] [expr {$y + 0.6}]
    }
}
set xs [expr {$right + 2.0}]
foreach net {sa sb} xstack [list $xs [expr {$xs + 4.0}]] {
    lassign [dict get $tracks high,$net] ytrack left
    rect metal2 $left [expr {$ytrack - 0.15}] [expr {$xstack + 0.15}] [expr {$ytrack + 0.15}]
    via_stack $xstack $ytrack [expr {$net eq "sa"}]
    set ystack($net) $ytrack
}
set xcap [expr {$xs + 9.0}]
set found [generate xcc cap_cmim $xcap [expr {$ystack(sa) + 3.0}] {w 2 l 2}]
lassign [dict get $found bbox] cx1 cy1 cx2 cy2
rect metal6 [expr {$xs + 1.0}] [expr {$ystack(sa) - 0.82}] [expr {$xs + 2.64}] [expr {$cy1 + 1.6}]
rect metal6 [expr {$xs + 1.0}] [expr {$cy1 + 0.78}] [expr {$cx1 + 1.6}] [expr {$cy1 + 2.42}]
rect metal5 [expr {$xs + 5.0}] [expr {$ystack(sb) - 0.2}] [expr {$xs + 5.6}] [expr {$cy1 + 0.6}]
rect metal5 [expr {$xs + 5.0}] $cy1 [expr {$cx1 + 0.6}] [expr {$cy1 + 0.6}]
set y [expr {max($yt + 2.2, $cy2 + 1.0)}]

# cascodes, common centroid
set row [interleave xmc ABBAABBAABBAABBA {A {n 10 1 2 vcasn outn da} B {n 10 1 2 vcasn outp db}}]
set y [mos_row $row $y n]

# cascode bias diode and the CMFB sense pairs
set row {{xmr4 n 1 4 1 vcasn vcasn srep}
    {xmf3 n 4 2 1 senp xs ta} {xmf4 n 4 2 1 vcm vcmfb ta} {xmf5 n 4 2 1 senn xs tb}
    {xmf6 n 4 2 1 vcm vcmfb tb}}
set y [mos_row $row $y n]

# PMOS references and CMFB diodes
set row {{xmb2 p 3 1 1 vbp vbp vdd} {xmr3 p 1.5 1 1 vbp vcasn vdd} {xmq1 p 1 4 1 vcasp vcasp vdd}
    {xmf7 p 6 1 1 xs xs vdd} {xmf8 p 6 1 1 vcmfb vcmfb vdd}}
set y [mos_row $row $y p]

# fixed and CMFB loads
set row [interleave xmp ABBABA {A {p 10 1 2 vbp pa vdd} B {p 10 1 2 vbp pb vdd}}]
lappend row {xmp3_0 p 7.5 1 2 vcmfb pa vdd} {xmp4_0 p 7.5 1 2 vcmfb pb vdd} \
    {xmp4_1 p 7.5 1 2 vcmfb pb vdd} {xmp3_1 p 7.5 1 2 vcmfb pa vdd}
set y [mos_row $row $y p]

# PMOS cascodes, common centroid
set row [interleave xmpc ABBAABBAABBAABBA {A {p 10 1 2 vcasp outn pa} B {p 10 1 2 vcasp outp pb}}]
set y [mos_row $row $y p]

# TRUNKS AND PORTS
set ports {inp inn outp outn senp senn vcm vfine c0 c1 c2 ibias vdd vss}
dict for {net span} $reach {
    lassign $span bottom top
    set xt [trunk_x $net]
    rect metal3 [expr {$xt - 0.2}] [expr {$bottom - 0.2}] [expr {$xt + 0.2}] [expr {$top + 0.2}]
}
set index 1
foreach net $ports {
    lassign [dict get $reach $net] bottom top
    set xt [trunk_x $net]
    box [format %.3f [expr {$xt - 0.2}]]um [format %.3f [expr {$top - 0.2}]]um \
        [format %.3f [expr {$xt + 0.2}]]um [format %.3f [expr {$top + 0.2}]]um
    label $net c metal3
    port make $index
    incr index
}

# GDS, into the working folder
select top cell
gds write amaf_gm.gds
quit -noprompt
