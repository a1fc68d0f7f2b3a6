# ------------------------------------------------------------------
# run.tcl  hardix_slice through the stock ihp-sg13g2 flow
# ------------------------------------------------------------------
# tclsh flow/run.tcl [--reports]
# --reports reads the reports of the last run in the work folder and
# runs nothing.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow report.tcl]

set corners      {slow fast}
set derate_early 0.95
set derate_late  1.05
set design       hardix_slice
set platform     ihp-sg13g2

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
set reports_only [expr {[lindex $argv 0] eq "--reports"}]
if {[llength $argv] > 1 || ([llength $argv] == 1 && !$reports_only)} {
    fail "usage: tclsh flow/run.tcl \[--reports\]"
}

if {![info exists ::env(FLOW_HOME)] || ![file isdirectory $::env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the flow's folder"
}
set flow_home $::env(FLOW_HOME)

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $::env(SIGNOFF_DIR)] orfs]
} else {
    set work [file join $root build flow]
}
set threads [expr {[info exists ::env(FLOW_THREADS)] ? $::env(FLOW_THREADS) : 2}]

set logs    [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set results [file join $work results $platform $design base]

# ------------------------------------------------------------------
# Flow, from synthesis to the final report
# ------------------------------------------------------------------
# The GDS merge and the flow's own LVS are left out, so the run stops
# at the final report's log.
if {!$reports_only} {
    file delete -force $work
    file mkdir $work
    set flow_log [file join $work flow.log]
    puts stderr "flow: running the stock flow in $work, log in $flow_log"

    set start [clock seconds]
    set command [list make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$threads [file join $logs 6_report.log]]
    if {[catch {exec {*}$command >& $flow_log} message]} {
        set handle [open $flow_log r]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-30 end] \n]
        fail "the flow stopped: [lindex [split $message \n] 0]"
    }
    puts stderr "flow: finished in [expr {[clock seconds] - $start}] s"
}

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------
if {[catch {
    flow_report::check_derate [file join $results 6_1_fill.sdc] $derate_early $derate_late
    set final [flow_report::read_final [file join $reports 6_hardix.rpt] $corners]
    set markers [flow_report::drc_markers [file join $reports 5_route_drc.rpt] \
        [file join $logs 5_2_route.log]]
    set cpu [flow_report::cpu_seconds [glob -nocomplain -directory $logs *.log]]
} message]} {
    fail $message
}

set setup    [flow_report::worst $final setup $corners]
set hold     [flow_report::worst $final hold $corners]
set antennas [dict get $final antenna_violations]
set unrouted [dict get $final unrouted_nets]

foreach corner $corners {
    puts [format "setup_slack_%s_ns = %.3f" $corner [dict get $final slack $corner setup]]
    puts [format "hold_slack_%s_ns = %.3f"  $corner [dict get $final slack $corner hold]]
}
puts [format "die_area_um2 = %.0f"  [dict get $final die_area_um2]]
puts [format "core_area_um2 = %.0f" [dict get $final core_area_um2]]
puts [format "utilisation_pct = %.1f" \
    [expr {100.0 * [dict get $final cell_area_um2] / [dict get $final core_area_um2]}]]
puts "cells = [dict get $final cells]"
puts [format "cpu_minutes = %.1f" [expr {$cpu / 60.0}]]
puts "drc_markers = $markers"
puts "antenna_violations = $antennas"
puts "unrouted_nets = $unrouted"
puts "violations = [expr {$markers + $antennas + $unrouted}]"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
