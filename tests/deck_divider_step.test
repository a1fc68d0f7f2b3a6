# ------------------------------------------------------------------
# deck_divider_step.test  Known answers of the divider step measures
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

set deck      benches/divider_step.sp
set stand_ins [file join $here cases decks divider_step]

# sampling offsets of the deck after the pad crosses 0.6 V
set settle_delay 833.3e-12
set fast_delay   100e-12

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {expected actual tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

# Stiff switches, so the pad steps in a few ps and the divider's own
# settling is all that the deck sees.
set defaults {
    kit_gn        5e-3
    kit_gp        5e-3
    kit_vth       0.6
    kit_slope     0.03
    div_gain      0.45
    div_tau_rise  200e-12
    div_tau_fall  150e-12
    div_share     0
    div_tau_slow  1e-9
    div_tail_drop 0.23
}

proc run_divider {name values {edit {}}} {
    global deck stand_ins defaults
    set text ""
    foreach file [list [file join $stand_ins .. kit_devices.spice] [file join $stand_ins divider.spice]] {
        append text [read_text $file] \n
    }
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    set params ".param"
    dict for {key value} [dict merge $defaults $values] {
        append params " $key=$value"
    }
    deck::run divider_step_$name $deck "$params\n$text"
}

# Distance from the final value at 1 UI, in percent of the step, for a
# step at the pad's 0.6 V crossing
proc settle_error {values tau} {
    global defaults settle_delay
    set values [dict merge $defaults $values]
    set share [dict get $values div_share]
    expr {100 * ((1 - $share) * exp(-$settle_delay / $tau)
                 + $share * exp(-$settle_delay / [dict get $values div_tau_slow]))}
}

proc worst_settle_error {values} {
    global defaults
    set values [dict merge $defaults $values]
    expr {max([settle_error $values [dict get $values div_tau_rise]],
              [settle_error $values [dict get $values div_tau_fall]])}
}

# Mean over both edges of the divider's share of the pad step at 100 ps
proc fast_ratio {values} {
    global defaults fast_delay
    set values [dict merge $defaults $values]
    set share [dict get $values div_share]
    set sum 0.0
    foreach key {div_tau_rise div_tau_fall} {
        set sum [expr {$sum + (1 - $share) * (1 - exp(-$fast_delay / [dict get $values $key]))
                            + $share * (1 - exp(-$fast_delay / [dict get $values div_tau_slow]))}]
    }
    expr {[dict get $values div_gain] * $sum / 2}
}

proc check_figures {result values} {
    global defaults
    set values [dict merge $defaults $values]
    set expected [worst_settle_error $values]
    list [near $expected [deck::figure $result settle_error_pct] [expr {0.02 * $expected}]] \
         [near [dict get $values div_gain] [deck::figure $result ratio_dc] 1e-4] \
         [near [fast_ratio $values] [deck::figure $result ratio_fast] 0.005] \
         [near [expr {1000 * [dict get $values div_tail_drop]}] [deck::figure $result tail_vds_mv] 0.01] \
         [deck::failed $result]
}

# ------------------------------------------------------------------
# First-order settling, each edge the worse in turn
# ------------------------------------------------------------------

set rise_slower {div_tau_rise 200e-12 div_tau_fall 150e-12 div_gain 0.45 div_tail_drop 0.23}
set fall_slower {div_tau_rise 120e-12 div_tau_fall 250e-12 div_gain 0.38 div_tail_drop 0.31}

test divider_step-1 {rising edge settles slower} -body {
    check_figures [run_divider rise_slower $rise_slower] $rise_slower
} -result {1 1 1 1 0}

test divider_step-2 {falling edge settles slower} -body {
    check_figures [run_divider fall_slower $fall_slower] $fall_slower
} -result {1 1 1 1 0}

# ------------------------------------------------------------------
# Slow tail
# ------------------------------------------------------------------
# A tenth-nanosecond pole carries most of the step and a 2.5 ns pole
# the rest, so the divider sits off its final value at 1 UI.

set slow_tail {div_tau_rise 100e-12 div_tau_fall 110e-12 div_share 0.08 div_tau_slow 2.5e-9}

test divider_step-3 {slow tail holds the output off its final value} -body {
    set result [run_divider slow_tail $slow_tail]
    concat [check_figures $result $slow_tail] [expr {[deck::figure $result settle_error_pct] > 2}]
} -result {1 1 1 1 0 1}

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

proc without_mid {text} {
    regsub -all {mid_p} $text {mid_q} text
    return $text
}

proc passing {result} {
    set figures [dict get $result figures]
    expr {[dict exists $figures settle_error_pct]
          && [dict get $figures settle_error_pct] <= 2}
}

test divider_step-4 {no mid_p node stops the deck} -body {
    set result [run_divider no_mid {} without_mid]
    list [deck::failed $result] [passing $result]
} -result {1 0}

# The pad never crosses 0.6 V, so tcross is never set. The divisions by
# the zero step height fail, worst keeps its preset of 0 and the deck
# prints settle_error_pct = 0 with exit 0.
test divider_step-5 {a pad step that never comes stops the deck} -body {
    set result [run_divider no_step {kit_gp 0}]
    list [deck::failed $result] [passing $result]
} -result {1 0}

# The same preset passes a divider whose output never moves.
test divider_step-6 {a dead divider stops the deck} -body {
    set result [run_divider dead {div_gain 0}]
    list [deck::failed $result] [passing $result]
} -result {1 0}

cleanupTests
