set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]

# The flow's own reports give only the worst slack over both corners, so each corner is reported
# on its own here, in the final session with the routed parasitics read.
foreach corner $::env(CORNERS) {
    set file [open $path a]
    puts $file "Corner: $corner"
    close $file
    report_checks -path_delay min_max -scenes $corner -format end -digits 4 >> $path
}
