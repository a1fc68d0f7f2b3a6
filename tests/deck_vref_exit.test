# ------------------------------------------------------------------
# deck_vref_exit.test  Reference settling measures of vref_exit.sp
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

set stand_in [file join $here cases decks vref_exit front_end.spice]
set channel [open $stand_in r]
set front_end [read $channel]
close $channel

# Nine lanes drop their load together, so vref steps up by nine loads
# through the ladder resistance and settles with one time constant.
proc run_case {name low high {c 10e-12} {stuck 0}} {
    global front_end
    set r 1000.0
    set stubs [format ".param tap_level=0.6 ladder_r=%g ladder_c=%g load_low=%g load_high=%g line_stuck=%d\n%s" \
        $r $c $low $high $stuck $front_end]
    deck::run vref_exit_$name benches/vref_exit.sp $stubs
}

proc expected {load} {
    set r 1000.0
    set tau [expr {1000.0 * 10e-12}]
    set step [expr {9 * $load * $r}]
    set settle [expr {$tau * log($step / 1e-3)}]
    list [expr {$settle * 1e9}] [expr {$step * 1e3}]
}

# ngspice errors other than the band crossings that a monotonic
# reference never makes (the bench lists t_up and t_down as may_fail)
proc other_errors {result} {
    set count 0
    foreach line [split [dict get $result log] \n] {
        if {[regexp {^\s*Error} $line]
            && ![regexp {^\s*Error: measure\s+t_(up|down)\s} $line]} {
            incr count
        }
    }
    return $count
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# ------------------------------------------------------------------
# Known answers, the worse level on either side
# ------------------------------------------------------------------
test vref-exit-1 {low pad level worse: settle, peak and shift} -body {
    set result [run_case low_worse 4e-6 1e-6]
    lassign [expected 4e-6] settle peak
    list [near [deck::figure $result settle_ns] $settle 0.3] \
         [near [deck::figure $result peak_mv] $peak 0.3] \
         [near [deck::figure $result shift_mv] $peak 0.1] \
         [other_errors $result]
} -result {1 1 1 0}

test vref-exit-2 {high pad level worse: settle, peak and shift} -body {
    set result [run_case high_worse 1e-6 6e-6]
    lassign [expected 6e-6] settle peak
    list [near [deck::figure $result settle_ns] $settle 0.3] \
         [near [deck::figure $result peak_mv] $peak 0.3] \
         [near [deck::figure $result shift_mv] $peak 0.1] \
         [other_errors $result]
} -result {1 1 1 0}

test vref-exit-3 {a step inside the band settles at once} -body {
    set result [run_case small 0.05e-6 0.05e-6]
    list [deck::failed $result] [expr {[deck::figure $result settle_ns] == 0}] \
         [near [deck::figure $result peak_mv] [expr {9 * 0.05e-6 * 1000.0 * 1e3}] 0.05]
} -result {0 1 1}

# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------
test vref-exit-4 {a reference still moving at the end fails} -body {
    set result [run_case slow 4e-6 4e-6 2e-9]
    deck::failed $result
} -result 1

test vref-exit-5 {a calibration line that never falls fails} -body {
    set result [run_case stuck 4e-6 4e-6 10e-12 1]
    deck::failed $result
} -result 1

cleanupTests
