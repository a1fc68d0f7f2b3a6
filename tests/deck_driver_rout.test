# ------------------------------------------------------------------
# deck_driver_rout.test  Known answers of the driver resistance bench
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

set deck     benches/driver_rout.sp
set stand_in [file join $here cases decks driver_rout driver.spice]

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

set defaults {
    sel_high   1
    sel_low    0
    drv_invert 0
    drv_r_up   40
    drv_r_down 28
    esd_leak   0
}

proc run_rout {name values {edit {}}} {
    global deck stand_in defaults
    set text [read_text $stand_in]
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    set params ".param"
    dict for {key value} [dict merge $defaults $values] {
        append params " $key=$value"
    }
    deck::run driver_rout_$name $deck "$params\n$text" -vdd 1.14
}

# Both states and the worst against the stand-in's resistances
proc check_figures {result values} {
    global defaults
    set values [dict merge $defaults $values]
    set up   [dict get $values drv_r_up]
    set down [dict get $values drv_r_down]
    list [near $up   [deck::figure $result rout_up_ohm]   0.01] \
         [near $down [deck::figure $result rout_down_ohm] 0.01] \
         [near [expr {max($up, $down)}] [deck::figure $result rout_ohm] 0.01] \
         [deck::failed $result] [dict get $result errors]
}

# ------------------------------------------------------------------
# Known answers, the worse state each way
# ------------------------------------------------------------------
# A 0.5 mA leak at each pad, 14 % of the pull-up's current, would move
# a figure read at the hold source by 6 ohm.

test driver_rout-1 {pull-up worse} -body {
    set values {drv_r_up 40 drv_r_down 28 esd_leak 0.5e-3}
    check_figures [run_rout up_worse $values] $values
} -result {1 1 1 0 0}

test driver_rout-2 {pull-down worse} -body {
    set values {drv_r_up 33 drv_r_down 45 esd_leak 0.2e-3}
    check_figures [run_rout down_worse $values] $values
} -result {1 1 1 0 0}

test driver_rout-3 {half the resistance reads half} -body {
    set values {drv_r_up 20 drv_r_down 14}
    check_figures [run_rout halved $values] $values
} -result {1 1 1 0 0}

# ------------------------------------------------------------------
# Wrong state and missing inputs
# ------------------------------------------------------------------

test driver_rout-4 {a driver with its states swapped stops the deck} -body {
    set result [run_rout swapped {drv_invert 1}]
    list [deck::failed $result] [dict exists [dict get $result figures] rout_ohm]
} -result {1 0}

proc without_pull_up {text} {
    regsub -line {^bup .*$} $text {} text
    return $text
}

proc without_pull_down {text} {
    regsub -line {^bdown .*$} $text {} text
    return $text
}

test driver_rout-5 {a driver without pull-up stops the deck} -body {
    set result [run_rout no_pull_up {} without_pull_up]
    list [deck::failed $result] [dict exists [dict get $result figures] rout_ohm]
} -result {1 0}

test driver_rout-6 {a driver without pull-down stops the deck} -body {
    set result [run_rout no_pull_down {} without_pull_down]
    list [deck::failed $result] [dict exists [dict get $result figures] rout_ohm]
} -result {1 0}

# Inputs short of the rails that still set the stand-in's state
test driver_rout-7 {a selector high short of the rail stops the deck} -body {
    set result [run_rout selector_high {sel_high 0.8}]
    list [deck::failed $result] [dict exists [dict get $result figures] rout_ohm]
} -result {1 0}

test driver_rout-8 {a selector low short of the rail stops the deck} -body {
    set result [run_rout selector_low {sel_low 0.2}]
    list [deck::failed $result] [dict exists [dict get $result figures] rout_ohm]
} -result {1 0}

cleanupTests
