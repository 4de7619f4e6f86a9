# meestep_logic: worst slack of each check at each Liberty corner, after routing.
# Sourced by the stock flow at the end of its final report (POST_FINAL_REPORT_TCL), where the
# routed design, its extracted parasitics (6_final.spef) and the SDC are loaded and the clock is
# propagated. One endpoint a path group (clk, asynchronous), so the worst of the groups is among
# them; flow/run.py reads this file.
set rpt [file join $::env(REPORTS_DIR) 6_corner_slacks.rpt]
set f [open $rpt w]
puts $f "# worst endpoint of each path group, ns (flow/corner_slacks.tcl)"
close $f
foreach {check path_delay corner} {setup max slow  hold min fast  setup max fast  hold min slow} {
    set f [open $rpt a]
    puts $f "== $check $corner"
    close $f
    report_checks -path_delay $path_delay -scenes $corner -format end -group_path_count 1 \
        -digits 4 >> $rpt
}
