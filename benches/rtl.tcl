set here [file dirname [file normalize [info script]]]
source [file join $here lib bench.tcl]
source [file join $here lib logic.tcl]

set root [file dirname $here]
set dir [amaf::bench::workdir]
set vdd [amaf::bench::env SIGNOFF_VDD]
cd $dir

# TRANSISTOR TABLE
# One transient counts t1 to t7 through the 128 words, bubbles included, with t1 the least
# significant bit and one word every 50 ns. The inputs come through 2 kohm with 2 ns edges, and
# each output carries the 0.5 pF of its switch gates.
set step 50
set words 128
set outputs {c2 c1 c0}

set body "Vsup vdd 0 {vdd}\nVgnd vss 0 0\n"
for {set bit 0} {$bit < 7} {incr bit} {
    set input t[expr {$bit + 1}]
    set width [expr {$step << $bit}]
    append body "V$input drive_$input 0 PULSE(0 {vdd} ${width}n 2n 2n [expr {$width - 2}]n [expr {2 * $width}]n)\n"
    append body "R$input drive_$input $input 2k\n"
}
append body "Xdut t1 t2 t3 t4 t5 t6 t7 c0 c1 c2 vdd vss amaf_enc\n"
foreach output $outputs {
    append body "C$output $output 0 0.5p\n"
}
append body ".tran 0.2n [expr {$words * $step}]n 0 1n\n"

# Levels are read 40 ns into each word, after the outputs have settled
set names {}
for {set word 0} {$word < $words} {incr word} {
    foreach output $outputs {
        set name ${output}_w$word
        lappend names $name
        append body ".meas tran $name find v($output) at=[expr {$word * $step + 40}]n\n"
    }
}

set deck [file join $dir rtl_table.sp]
set handle [open $deck w]
puts $handle "amaf_enc truth table"
puts $handle ".include [amaf::bench::env SIGNOFF_HEADER]"
puts $handle ".include [amaf::bench::env SIGNOFF_NETLIST]"
puts $handle $body
puts $handle ".end"
close $handle

set levels [amaf::logic::measures [amaf::bench::ngspice $deck] $names]
set rows {}
for {set word 0} {$word < $words} {incr word} {
    lappend rows [lrange $levels [expr {3 * $word}] [expr {3 * $word + 2}]]
}
set decoded [amaf::logic::decode $rows $vdd]
set table [file join $dir amaf_enc_table.mem]
amaf::logic::write_table $table [dict get $decoded bits]

# ICARUS
set image [file join $dir amaf_enc_tb.vvp]
if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s amaf_enc_tb -o $image \
        [file join $root benches amaf_enc_tb.sv] [file join $root rtl amaf_enc.sv] 2>@1} message]} {
    error "iverilog failed: $message"
}
if {[catch {exec vvp -n $image +table=$table 2>@1} output]} {
    error "vvp failed: $output"
}

# FIGURES
# Each figure must come exactly once from the Icarus run, and its misses are listed with it.
foreach name {failures unknown_outputs} {
    set count [regexp -all -line "^$name = \\d+\$" $output]
    if {$count != 1} {
        error "the Icarus run printed $name $count times:\n$output"
    }
}
foreach line [split $output \n] {
    if {[regexp {^(miss:|failures = |unknown_outputs = )} $line]} {
        puts $line
    }
}
amaf::bench::figure worst_level_pct [dict get $decoded worst_pct]
