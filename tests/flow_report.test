# ------------------------------------------------------------------
# flow_report.test  Known-answer tests for flow/report.tcl
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases flow]
source [file join $here .. flow report.tcl]

# Numbers match to 1e-9 relative
proc approx {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-9 * abs($expected)}
}
customMatch approx approx

proc case {name} {
    return [file join $::cases $name]
}

# ------------------------------------------------------------------
# Final report
# ------------------------------------------------------------------
test final-known "every figure of a report with a known answer" -body {
    set final [flow_report::read_final [case final_known.rpt] {slow fast}]
    list [dict get $final slack slow setup] [dict get $final slack slow hold] \
         [dict get $final slack fast setup] [dict get $final slack fast hold] \
         [dict get $final unrouted_nets] [dict get $final antenna_violations] \
         [dict get $final cells] [dict get $final core_area_um2]
} -result {0.412 0.118 1.237 0.052 0 2 48211 1091025.3}

test final-worst-slow-setup "worst setup at the slow corner, hold at the fast" -body {
    set final [flow_report::read_final [case final_known.rpt] {slow fast}]
    list [flow_report::worst $final setup {slow fast}] [flow_report::worst $final hold {slow fast}]
} -result {0.412 0.052}

test final-worst-fast-setup "fast corner first in the file, worst setup there and hold at slow" -body {
    set final [flow_report::read_final [case final_fast_first.rpt] {slow fast}]
    list [flow_report::worst $final setup {slow fast}] [flow_report::worst $final hold {slow fast}] \
         [dict get $final unrouted_nets]
} -result {-0.083 -0.017 3}

test final-worst-order "the worst does not depend on the order of the corners" -body {
    set final [flow_report::read_final [case final_fast_first.rpt] {slow fast}]
    list [flow_report::worst $final setup {fast slow}] [flow_report::worst $final hold {fast slow}]
} -result {-0.083 -0.017}

test final-missing-file "a missing report fails" -body {
    flow_report::read_final [case no_such.rpt] {slow fast}
} -returnCodes error -match glob -result "missing report *"

test final-empty "an empty report fails" -body {
    flow_report::read_final [case final_empty.rpt] {slow fast}
} -returnCodes error -match glob -result "*no setup slack at corner slow"

test final-missing-hold "a corner without its hold slack fails" -body {
    flow_report::read_final [case final_no_hold.rpt] {slow fast}
} -returnCodes error -match glob -result "*no hold slack at corner fast"

test final-missing-corner "a corner asked for and not reported fails" -body {
    flow_report::read_final [case final_known.rpt] {slow fast typ}
} -returnCodes error -match glob -result "*no setup slack at corner typ"

test final-garbled "a garbled slack fails" -body {
    flow_report::read_final [case final_garbled.rpt] {slow fast}
} -returnCodes error -match glob -result "*line 5: '1.23.70' is not a number"

test final-infinite "a slack with no constrained path fails" -body {
    flow_report::read_final [case final_infinite.rpt] {slow fast}
} -returnCodes error -match glob -result "*no constrained path"

test final-no-unrouted "a report without its unrouted-net count fails" -body {
    flow_report::read_final [case final_no_unrouted.rpt] {slow fast}
} -returnCodes error -match glob -result "*no unrouted_nets"

test final-fraction "a count that is not whole fails" -body {
    flow_report::read_final [case final_fraction.rpt] {slow fast}
} -returnCodes error -match glob -result "*'2.5' is not a count"

test final-repeated "a corner given twice fails" -body {
    flow_report::read_final [case final_repeated.rpt] {slow fast}
} -returnCodes error -match glob -result "*corner slow repeated"

test final-unknown-line "a line the reader does not know fails" -body {
    flow_report::read_final [case final_unknown_line.rpt] {slow}
} -returnCodes error -match glob -result "*unknown line 'wns -0.3'"

# ------------------------------------------------------------------
# Routing markers
# ------------------------------------------------------------------
test drc-known "three markers, as the router logged" -body {
    flow_report::drc_markers [case route_drc.rpt] [case route_three.log]
} -result 3

test drc-clean "an empty report after a clean last pass" -body {
    flow_report::drc_markers [case route_drc_clean.rpt] [case route_clean.log]
} -result 0

test drc-disagree "a report that disagrees with the router's count fails" -body {
    flow_report::drc_markers [case route_drc_clean.rpt] [case route_three.log]
} -returnCodes error -match glob -result "*holds 0 markers, the router logged 3"

test drc-no-count "a log without the router's count fails" -body {
    flow_report::drc_markers [case route_drc_clean.rpt] [case route_no_count.log]
} -returnCodes error -match glob -result "*no count of routing violations"

test drc-missing "a missing DRC report fails" -body {
    flow_report::drc_markers [case no_such.rpt] [case route_clean.log]
} -returnCodes error -match glob -result "missing report *"

# ------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------
test derate-known "5 % early and late, as write_sdc puts them" -body {
    flow_report::check_derate [case derate.sdc] 0.95 1.05
} -result {}

test derate-missing "constraints without an early derate fail" -body {
    flow_report::check_derate [case derate_no_early.sdc] 0.95 1.05
} -returnCodes error -match glob -result "*no -early derate"

test derate-swapped "early and late swapped fail" -body {
    flow_report::check_derate [case derate_swapped.sdc] 0.95 1.05
} -returnCodes error -match glob -result "*-early derate 1.05, not 0.95"

# ------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------
test cpu-known "user and system time of two steps" -body {
    flow_report::cpu_seconds [list [case step_cts.log] [case step_synth.log]]
} -match approx -result 1281.14

test cpu-unfinished "a step log without its time line fails" -body {
    flow_report::cpu_seconds [list [case step_synth.log] [case step_unfinished.log]]
} -returnCodes error -match glob -result "step_unfinished.log: no CPU time"

test cpu-garbled "a time line without a number fails" -body {
    flow_report::cpu_seconds [list [case step_garbled.log]]
} -returnCodes error -match glob -result "step_garbled.log: '--' is not a number"

test cpu-none "no step logs fails" -body {
    flow_report::cpu_seconds {}
} -returnCodes error -match glob -result "no step logs*"

cleanupTests
