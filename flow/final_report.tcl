# ------------------------------------------------------------------
# final_report.tcl  Corner slacks and routing counts after the flow
# ------------------------------------------------------------------
# Sourced by the flow's final stage once the routed design is extracted.

set report_path [file join $::env(REPORTS_DIR) 6_hardix.rpt]
set report [open $report_path w]

# slacks at each corner
foreach corner $::env(CORNERS) {
    puts $report "corner $corner"
    puts $report [format "setup %.4f" [sta::worst_slack -max -corner $corner]]
    puts $report [format "hold %.4f"  [sta::worst_slack -min -corner $corner]]
}

# signal nets with two or more pins and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $report "unrouted_nets $unrouted"
puts $report "antenna_violations [check_antennas]"

# area and cells, fillers left out
set die  [$block getDieArea]
set core [$block getCoreArea]
set microns [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($microns * $microns)}]
}
set core_area [expr {[$core dx] * [$core dy] / ($microns * $microns)}]
puts $report [format "die_area_um2 %.1f"  [expr {[$die dx] * [$die dy] / ($microns * $microns)}]]
puts $report [format "core_area_um2 %.1f" $core_area]
puts $report [format "cell_area_um2 %.1f" $cell_area]
puts $report "cells $cells"
close $report
