# MODEL PARAMETERS AND MODEL RUNS
# Shared by the model bench and the model's off-CI records.

namespace eval amaf::model {
    variable script [file normalize [file join [file dirname [info script]] .. .. scripts model_fit.py]]
    variable osdi [file normalize [file join [file dirname [info script]] .. .. build model amaf.osdi]]
    variable nodes {n1 l2 n3 l4 out}
}

# The model fits as a dict, failing as amaf::measure::run does.
proc amaf::model::fit {command args} {
    variable script
    if {[catch {exec python3 $script $command {*}$args 2>@1} output]} {
        error "model_fit $command failed: $output"
    }
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "model_fit $command printed an unparsed line: $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "model_fit $command printed no figures"
    }
    return $figures
}

# LADDER NODES IN THE WHOLE FILTER
# One S-parameter analysis gives the open-circuit impedance matrix of the five differential node
# pairs and of the video source, from one operating point. Ports 1 to 5 sit across the node
# pairs at 1 Tohm, and port 6 is the video source itself, ahead of the fixture's 75 ohm. The
# inverse of the node matrix at 5.495 MHz (the sweep's point nearest 5.5 MHz) holds every
# capacitance on the nodes at the corner: drawn cap_cmim, the cells' inputs and outputs, the
# range switches on or off, the keepers and the wiring estimates (Cw lines). The response is
# Z(out, source) / Z(source, source), from 100 kHz to 100 MHz. Returns the response file, the
# node fit and the code.
proc amaf::model::node_runs {tag vcal range} {
    variable nodes
    set ports {}
    set port 0
    foreach node $nodes {
        set p [expr {$node eq "out" ? "outp" : "xdut.xladder.${node}p"}]
        set n [expr {$node eq "out" ? "outn" : "xdut.xladder.${node}n"}]
        append ports "Vy$node $p $n DC 0 portnum [incr port] z0 1e12\n"
    }
    set source [incr port]
    set control "$ports.options keepopinfo\n.control\n"
    append control "  sp dec 100 1e5 1e8\n"
    append control "  let gain = Z_5_${source} / Z_${source}_${source}\n"
    append control "  wrdata @TAG@.txt gain\n"
    append control "  let node_f = real(frequency\[174\])\n"
    foreach column {1 2 3 4 5} {
        foreach row {1 2 3 4 5} {
            append control "  let z$row$column = Z_${row}_${column}\[174\]\n"
        }
    }
    append control "  compose point values \$&node_f\n  setscale point\n"
    foreach node $nodes column {1 2 3 4 5} {
        append control "  wrdata @TAG@_$node.txt [lmap row {1 2 3 4 5} { string cat z $row $column }]\n"
    }
    append control "  setplot op1\n  print all > @TAG@_op.txt\n.endc\n"
    amaf::filter::run_whole $tag $vcal [amaf::bench::env SIGNOFF_VDD] {} $range $control {} \
        [list "Vsig sig tone DC {vref} AC 1" "Vsig sig tone DC {vref} portnum $source z0 1e-3"]
    set directory [amaf::bench::workdir]
    set files [lmap node $nodes { file join $directory ${tag}_$node.txt }]
    list [file join $directory $tag.txt] [fit nodes {*}$files] [amaf::filter::code]
}

# EXTRACTED CELL
# The cell from $SIGNOFF_NETLIST, biased by amaf_bias as in the gm bench, at the filter's code
# and fine level. Its outputs sit at a copy of vcm through zero-volt probes, with the sense
# inputs on the outputs as in the ladder. The probes carry the output current for the
# transadmittance and the DC transfer, and drive the outputs for the output admittance.
proc amaf::model::cell_deck {tag code vfine control} {
    set body [string map [list @CODE@ $code @VFINE@ $vfine] {
.param code=@CODE@ vfine=@VFINE@
Xbias vbg vcm ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 iamp it0 it1 it2 it3 it4 it5 it6 it7 vdd 0 amaf_bias
Xcell inp inn outp outn outp outn vcm vf c0 c1 c2 ib1 vdd 0 amaf_gm
Evcm vcmc 0 vcm 0 1
Vd d 0 DC 0 AC 1
Eip inp vcmc d 0 0.5
Ein inn vcmc d 0 -0.5
Vop outp vcmc DC 0 AC 0
Von outn vcmc DC 0 AC 0

* CONTROLS
Vsup vdd 0 {vdd}
Vvf vfs 0 {vfine}
Rvf vfs vf 10k
Vc0 c0s 0 {vdd*(code-2*floor(code/2))}
Rc0 c0s c0 1k
Vc1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Rc1 c1s c1 1k
Vc2 c2s 0 {vdd*floor(code/4)}
Rc2 c2s c2 1k
.options method=gear reltol=1e-4

}]
    append body $control
    amaf::bench::ngspice [amaf::bench::deck $tag $body]
}

proc amaf::model::cell {code vfine} {
    cell_deck cell $code $vfine {
.control
  ac dec 20 1e5 1e8
  let y = (i(vop)-i(von))/2
  let yin = -i(eip)/0.5
  wrdata cell_gm.txt y
  wrdata cell_in.txt yin
  alter vd acmag=0
  alter vop acmag=0.5
  alter von acmag=-0.5
  ac dec 20 1e5 1e8
  let yout = -(i(vop)-i(von))
  wrdata cell_out.txt yout
  dc vd -0.5 0.5 0.01
  let iout = (i(vop)-i(von))/2
  wrdata cell_dc.txt iout
.endc
}
    set dir [amaf::bench::workdir]
    set result [fit gm [file join $dir cell_gm.txt]]
    set result [dict merge $result [fit odd [file join $dir cell_dc.txt]]]
    dict for {name value} [fit port [file join $dir cell_out.txt]] {
        dict set result out_$name $value
    }
    dict for {name value} [fit port [file join $dir cell_in.txt]] {
        dict set result in_$name $value
    }
    return $result
}

# MODEL
# The model in the whole-filter fixture, with the kit's models still loaded for the load
# capacitors. Its outputs are ideal, so the converter load counts in c5.
proc amaf::model::run {tag parameters vcal range control {signal {DC {vref} AC 1}}} {
    variable osdi
    if {![file exists $osdi]} {
        error "missing $osdi: run make model"
    }
    set card ".model amaf_model amaf_va"
    dict for {name value} $parameters {
        append card " $name=[format %.8g $value]"
    }
    set body [amaf::bench::top $vcal $range {} {DC {vdd}} $signal]
    append body [string map [list @CARD@ $card] {
@CARD@
.subckt amaf vin vref vcal range outp outn vdd vss
NVA vin vref vcal range outp outn vdd vss amaf_model
.ends amaf
}]
    append body [string map [list @TAG@ $tag] $control]
    set path [file join [amaf::bench::workdir] $tag.sp]
    set out [open $path w]
    puts $out "amaf $tag"
    puts $out ".include [amaf::bench::env SIGNOFF_HEADER]"
    puts $out $body
    puts $out ".end"
    close $out
    amaf::bench::ngspice $path
}

proc amaf::model::response {tag parameters vcal range} {
    run $tag $parameters $vcal $range {
.control
  ac dec 100 1e5 1e8
  let gain = v(outp)-v(outn)
  wrdata @TAG@.txt gain
.endc
}
    return [file join [amaf::bench::workdir] $tag.txt]
}

# PARAMETERS AT THE CORNER
# Vcal is held and not trimmed: model and transistors see the same code and fine level, so the
# comparison holds at any Vcal. Node totals are taken in full range, with what half range adds.
proc amaf::model::extract {vcal} {
    lassign [node_runs full $vcal 0] full caps(full) code
    set vfine [amaf::filter::vfine]
    amaf::filter::switch_range half $vcal 1
    lassign [node_runs half $vcal 1] half caps(half) half_code
    if {$half_code != $code} {
        error "half range holds code $half_code, full range code $code"
    }
    set cell [cell $code $vfine]

    set parameters [dict create \
        gm [expr {[dict get $cell gm_us] * 1e-6}] \
        fz [expr {[dict get $cell fz_mhz] * 1e6}] \
        fp [expr {[dict get $cell fp_mhz] * 1e6}] \
        a3 [dict get $cell a3_per_v2] \
        a5 [dict get $cell a5_per_v4] \
        go [expr {max(0.0, [dict get $cell out_g_us] * 1e-6)}] \
        vcal_ref $vcal]
    foreach {name key} {c1 c_n1_pf cl2 c_l2_pf c3 c_n3_pf cl4 c_l4_pf c5 c_out_pf c2 c2_pf c4 c4_pf} {
        set value [dict get $caps(full) $key]
        dict set parameters $name [expr {$value * 1e-12}]
        dict set parameters ${name}_add [expr {([dict get $caps(half) $key] - $value) * 1e-12}]
    }
    return [dict create parameters $parameters cell $cell full_caps $caps(full) half_caps $caps(half) \
        code $code vfine $vfine full $full half $half]
}
