# ------------------------------------------------------------------
# deck_skew.test  Known-answer tests of the skew bench's measures
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

# ------------------------------------------------------------------
# Stand-in and its answers
# ------------------------------------------------------------------

set channel [open [file join $here cases decks skew strobe.spice] r]
set standin [read $channel]
close $channel

# period of the deck's strobe sources; the stand-in strobe starts at
# 1.5 ns, after the first data edge has reached the followers
set period 1.6667e-9
set start  1.5e-9

# Strobe skew F less R less half a period at a code: trunk falling less
# rising (stage and unit steps) plus stub F less stub R
proc strobe_skew {case code} {
    expr {16 * ([dict get $case stage_fall] - [dict get $case stage_rise])
          + $code * ([dict get $case step_fall] - [dict get $case step_rise])
          + [dict get $case stub_f] - [dict get $case stub_r]}
}

# Figures and echoed skews the deck must print for a case, in ps
proc expected {case} {
    set values [dict create]
    foreach key {fall_f rise_r fall_r rise_f} {
        dict set values $key [expr {[dict get $case $key] * 1e12}]
    }
    dict set values strobe0   [expr {[strobe_skew $case 0] * 1e12}]
    dict set values strobe127 [expr {[strobe_skew $case 127] * 1e12}]
    set data 0.0
    foreach key {fall_f rise_r fall_r rise_f} {
        set data [expr {max($data, abs([dict get $values $key]))}]
    }
    set strobe [expr {max(abs([dict get $values strobe0]), abs([dict get $values strobe127]))}]
    dict set values data_skew_ps   $data
    dict set values strobe_skew_ps $strobe
    dict set values combined_ps    [expr {$data + $strobe}]
    return $values
}

proc run_case {name case} {
    global standin period start
    set text ".param strobe_period=$period strobe_start=$start\n"
    dict for {key value} $case {
        append text ".param $key=$value\n"
    }
    deck::run skew_$name benches/skew.sp "$text$standin"
}

# Printed values of a run against the expected ones, as a list of
# misses; the per-edge and per-code skews come from the echo lines
proc misses {result case} {
    if {[deck::failed $result]} {
        return [list "deck failed"]
    }
    set log [dict get $result log]
    set values [dict get $result figures]
    set number {(-?[0-9.eE+-]+)}
    if {[regexp "falling: $number ps in R's half, $number ps in F's" $log -> fall_r fall_f]} {
        dict set values fall_r $fall_r
        dict set values fall_f $fall_f
    }
    if {[regexp "rising: $number ps in R's half, $number ps in F's" $log -> rise_r rise_f]} {
        dict set values rise_r $rise_r
        dict set values rise_f $rise_f
    }
    if {[regexp "period: $number ps \\(code 0\\), $number ps \\(code 127\\)" $log \
            -> strobe0 strobe127]} {
        dict set values strobe0   $strobe0
        dict set values strobe127 $strobe127
    }
    set found {}
    dict for {key value} [expected $case] {
        if {![dict exists $values $key]} {
            lappend found "$key missing"
        } elseif {abs([dict get $values $key] - $value) > 0.2} {
            lappend found "$key [dict get $values $key], expected [format %.3f $value]"
        }
    }
    return $found
}

# Base case: the worst data edge falls in R's half, the worst strobe
# skew is positive and at code 0.
set base {
    clock_gain 1 hop_delay 30e-12 stage_rise 22e-12 stage_fall 22e-12
    step_rise 1.0e-12 step_fall 0.96e-12 stub_r 30e-12 stub_f 36e-12
    data_delay 40e-12 fall_f 3e-12 rise_r -5e-12 fall_r 11e-12 rise_f 7e-12
    data_gain 1
}

# Mirror: the worst data edge falls in F's half, the worst strobe skew
# is negative and at code 127.
set mirror [dict merge $base {
    stage_fall 22.5e-12 step_fall 0.94e-12 stub_r 41e-12 stub_f 30e-12
    fall_f -12e-12 rise_r 4e-12 fall_r -2e-12 rise_f 8e-12
}]

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test skew-1 {data, strobe and combined skew of a known capture cell} -body {
    misses [run_case base $base] $base
} -result {}

test skew-2 {worst data edge in F's half, worst strobe skew negative at code 127} -body {
    misses [run_case mirror $mirror] $mirror
} -result {}

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

test skew-3 {data that never reaches the followers fails the deck} -body {
    set result [run_case no_data [dict merge $base {data_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] data_skew_ps] \
        [regexp {first data edge not at the followers} [dict get $result log]]
} -result {1 0 1}

test skew-4 {a strobe that never toggles fails the deck} -body {
    set result [run_case no_clock [dict merge $base {clock_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] strobe_skew_ps] \
        [regexp {no clk edge at sampler R} [dict get $result log]]
} -result {1 0 1}

cleanupTests
