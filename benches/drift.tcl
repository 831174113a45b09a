# Trims at 3.3 V and 27 C, then holds Vcal and measures the cutoff in both ranges at 0, 27 and
# 70 C with the corner's process, supply and passives.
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
set vdd [amaf::bench::env SIGNOFF_VDD]

# CUTOFF AGAINST TEMPERATURE
set control {
.control
  op
  print all > @TAG@_op.txt
  ac dec 100 1e5 1e8
  let gain = v(outp)-v(outn)
  wrdata @TAG@.txt gain
.endc
}
foreach range {0 1} name {full half} {
    set pairs {}
    foreach temp {0 27 70} {
        set tag ${name}_${temp}c
        amaf::filter::run_whole $tag $vcal $vdd ".temp $temp" $range $control
        set response [amaf::measure::run response [file join [amaf::bench::workdir] $tag.txt] \
                          --no-band --no-stop]
        set fc [dict get $response fc_mhz]
        puts "drift: $name range at $temp C, Vcal [format %.4f $vcal] V, code [amaf::filter::code], cutoff [format %.4f $fc] MHz"
        amaf::bench::figure fc_${name}_${temp}c_mhz $fc
        lappend pairs $temp $fc
    }
    set drift [amaf::measure::run drift {*}$pairs]
    amaf::bench::figure drift_${name}_pct [dict get $drift drift_pct]
    amaf::bench::figure drift_${name}_0c_pct [dict get $drift drift_0c_pct]
    amaf::bench::figure drift_${name}_70c_pct [dict get $drift drift_70c_pct]
}
amaf::bench::figure vcal_v $vcal
