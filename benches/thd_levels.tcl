# Trims at 3.3 V and 27 C, then runs the whole transistor filter at the corner with Vcal held and
# a 1 MHz, 1 Vpp tone about vref and about vref + 0.15 V, and takes the harmonics at the ladder's
# input and at each ladder node.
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

# TONE AT EACH LEVEL
# Every level starts from a power-up at the corner with the input at vref. The level then ramps
# in 1 us, the tone runs throughout, and the record is the last eight periods of 12 us, because a
# deck that solved its operating point at the level itself failed to converge at most levels.
set include [amaf::filter::power_up_nodesets levels $vcal 0]
set pairs {in xdut.inp xdut.inn n1 xdut.xladder.n1p xdut.xladder.n1n l2 xdut.xladder.l2p xdut.xladder.l2n
    n3 xdut.xladder.n3p xdut.xladder.n3n l4 xdut.xladder.l4p xdut.xladder.l4n out outp outn}
set writes [join [lmap {name p n} $pairs { format "  wrdata @TAG@_%s.txt v(%s) v(%s)" $name $p $n }] \n]
foreach level {0 0.15} {
    set tag level_[string map {. p} $level]
    set body [amaf::bench::top $vcal 0 $include {DC {vdd}} "SIN({vref} 0.5 1e6)" \
                  "Vtone tone 0 PWL(0 0 1u $level)"]
    append body [string map [list @TAG@ $tag] [string map [list @WRITES@ $writes] {
.control
  tran 1n 12u 4u 1n
@WRITES@
.endc
}]]
    amaf::bench::ngspice [amaf::bench::deck $tag $body]
    foreach {name p n} $pairs {
        set file [file join [amaf::bench::workdir] ${tag}_$name.txt]
        set tones [amaf::measure::run tones $file --diff --freq 1e6 2e6 3e6 --base 1e6]
        set thd [amaf::measure::run thd $file --diff --f0 1e6]
        set name ${tag}_$name
        amaf::bench::figure ${name}_thd_pct [dict get $thd thd_pct]
        amaf::bench::figure ${name}_h1_db [dict get $tones tone_1mhz_db]
        amaf::bench::figure ${name}_h2_dbc [expr {[dict get $tones tone_2mhz_db] - [dict get $tones tone_1mhz_db]}]
        amaf::bench::figure ${name}_h3_dbc [expr {[dict get $tones tone_3mhz_db] - [dict get $tones tone_1mhz_db]}]
    }
}
amaf::bench::figure vcal_v $vcal
amaf::bench::figure code [dict get $trim segment]
