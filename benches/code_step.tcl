# The whole filter powers up in code 3 with a 1 MHz tone, and Vcal then steps across
# comparator 4's threshold into code 4 (c2 c1 c0 from 011 to 100, every line switching).
set here [file dirname [info script]]
source [file join $here lib bench.tcl]
source [file join $here lib top.tcl]
source [file join $here lib measure.tcl]

cd [amaf::bench::workdir]

set from 1.45
set to 1.55
set edge 20e-6
set stop 30e-6

# STEP
set supply {PWL(0 0 1u {vdd})}
set signal {SIN({vref} 0.15 1e6)}
set body [amaf::bench::top $from 0 {} $supply $signal]
set body [string map [list "Vcal calsrc 0 {vcal}" \
    "Vcal calsrc 0 PWL(0 $from $edge $from [expr {$edge + 0.1e-6}] $to)"] $body]
# Sparse rather than KLU: under KLU the run at ff_cold stopped at 20.2 us with "timestep too
# small" at xbias.vbn.
append body ".options sparse\n"
append body [string map [list @EDGE@ $edge @STOP@ $stop] {
.control
  save v(outp) v(outn) v(xdut.c0) v(xdut.c1) v(xdut.c2) @CODE_NODES@
  tran 1n @STOP@ 0 2n
  let out = v(outp)-v(outn)
  wrdata code_step_out.txt out
  set wr_singlescale
  set wr_vecnames
  wrdata code_step_lines.txt v(xdut.c0) v(xdut.c1) v(xdut.c2) @CODE_NODES@
.endc
}]
set extra_nodes [expr {[info exists ::env(CODE_NODES)] ? $::env(CODE_NODES) : ""}]
set body [string map [list @CODE_NODES@ $extra_nodes] $body]
puts "code step: Vcal $from to $to V at [format %.3g $edge] s"
amaf::bench::ngspice [amaf::bench::deck code_step $body]

# FIGURES
set step [amaf::measure::run code_step code_step_out.txt --freq 1e6 --edge $edge]
amaf::bench::figure code_step_movement_mv [dict get $step movement_mv]
amaf::bench::figure code_step_steady_change_mv [dict get $step steady_change_mv]
amaf::bench::figure code_step_settle_us [dict get $step settle_us]
