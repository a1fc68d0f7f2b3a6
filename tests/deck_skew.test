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

# Trained reference codes in place of the deck's generated file, and
# the stand-in ladder's levels
set ref_codes {
    {1.20  25 22}
    {1.14 -40  9}
}
set ladder_base 0.45
set ladder_step 0.01

# Strobe skew F less R less half a period at a code: trunk falling less
# rising (stage and unit steps) plus stub F less stub R
proc strobe_skew {case code} {
    expr {16 * ([dict get $case stage_fall] - [dict get $case stage_rise])
          + $code * ([dict get $case step_fall] - [dict get $case step_rise])
          + [dict get $case stub_f] - [dict get $case stub_r]}
}

# Figures and echoed values the deck must print for a case, in ps and
# mV. Both followers see the same four edges, so the difference of the
# eye centres is the mean of the four R-less-F differences.
proc expected {case {code 22}} {
    global ladder_base ladder_step
    set values [dict create]
    set sum 0.0
    set edge 0.0
    foreach key {fall_f rise_r fall_r rise_f} {
        set value [expr {[dict get $case $key] * 1e12}]
        dict set values $key $value
        set sum [expr {$sum + $value}]
        set edge [expr {max($edge, abs($value))}]
    }
    set centre [expr {$sum / 4}]
    dict set values centre    $centre
    dict set values strobe0   [expr {[strobe_skew $case 0] * 1e12}]
    dict set values strobe127 [expr {[strobe_skew $case 127] * 1e12}]
    set strobe [expr {max(abs([dict get $values strobe0]), abs([dict get $values strobe127]))}]
    dict set values ref_code       $code
    dict set values vref_mv        [expr {1e3 * ($ladder_base + $code * $ladder_step)}]
    dict set values data_edge_ps   $edge
    dict set values data_centre_ps [expr {abs($centre)}]
    dict set values strobe_skew_ps $strobe
    dict set values combined_ps    [expr {abs($centre) + $strobe}]
    return $values
}

proc run_case {name case args} {
    global standin period start ref_codes ladder_base ladder_step
    set text ".param strobe_period=$period strobe_start=$start\n"
    set levels [list ladder_base $ladder_base ladder_step $ladder_step]
    dict for {key value} [dict merge $levels $case] {
        append text ".param $key=$value\n"
    }
    append text ".csparam ref_corners=[llength $ref_codes]\n"
    set index 0
    foreach row $ref_codes {
        incr index
        lassign $row supply temp code
        append text ".csparam ref_supply_$index=$supply\n"
        append text ".csparam ref_temp_$index=$temp\n"
        append text ".csparam ref_code_$index=$code\n"
    }
    deck::run skew_$name benches/skew.sp "$text$standin" {*}$args
}

# Printed values of a run against the expected ones, as a list of
# misses; the per-edge, eye-centre and per-code skews come from the
# echo lines
proc misses {result case {code 22}} {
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
    if {[regexp "of the eye centres: $number ps" $log -> centre]} {
        dict set values centre $centre
    }
    set found {}
    dict for {key value} [expected $case $code] {
        if {![dict exists $values $key]} {
            lappend found "$key missing"
        } elseif {abs([dict get $values $key] - $value) > 0.2} {
            lappend found "$key [dict get $values $key], expected [format %.3f $value]"
        }
    }
    return $found
}

# Base case: the worst data edge falls in R's half, the R-less-F eye
# centre is +4 ps, and the worst strobe skew is positive and at code 0.
# F's own crossings move from edge to edge, which the eye centres must
# not see.
set base {
    clock_gain 1 hop_delay 30e-12 stage_rise 22e-12 stage_fall 22e-12
    step_rise 1.0e-12 step_fall 0.96e-12 stub_r 30e-12 stub_f 36e-12
    data_delay 40e-12 fall_f 3e-12 rise_r -5e-12 fall_r 11e-12 rise_f 7e-12
    f_fall_f 6e-12 f_rise_r -3e-12 f_fall_r 2e-12 f_rise_f 9e-12
    data_gain 1 r_stop 1 f_stop 1
}

# Mirror: the worst data edge falls in F's half, the eye centre is
# -3 ps, and the worst strobe skew is negative and at code 127.
set mirror [dict merge $base {
    stage_fall 22.5e-12 step_fall 0.94e-12 stub_r 41e-12 stub_f 30e-12
    fall_f -12e-12 rise_r 4e-12 fall_r -2e-12 rise_f -2e-12
}]

# R 10 ps late on every edge: half or twice the eye centre is 5 ps off
set late [dict merge $base {
    fall_f 10e-12 rise_r 10e-12 fall_r 10e-12 rise_f 10e-12
}]

# Time between the second and third data edges, where the data is high
set between_edges 5.0e-9

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test skew-1 {eye-centre, single-edge, strobe and combined skew of a known capture cell} -body {
    misses [run_case base $base] $base
} -result {}

test skew-2 {negative eye centre, worst edge in F's half, worst strobe skew negative at code 127} -body {
    misses [run_case mirror $mirror] $mirror
} -result {}

test skew-3 {eye centre equal to every edge's difference, a factor of 2 apart from its half and double} -body {
    misses [run_case late $late] $late
} -result {}

test skew-4 {the reference code of a second corner, known by supply and temperature} -body {
    misses [run_case cold $base -vdd 1.14 -temp -40] $base 9
} -result {}

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

test skew-5 {data that never reaches the followers fails the deck} -body {
    set result [run_case no_data [dict merge $base {data_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] combined_ps] \
        [regexp {first data edge not at the followers} [dict get $result log]]
} -result {1 0 1}

test skew-6 {a strobe that never toggles fails the deck} -body {
    set result [run_case no_clock [dict merge $base {clock_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] strobe_skew_ps] \
        [regexp {no clk edge at sampler R} [dict get $result log]]
} -result {1 0 1}

test skew-7 {F's follower missing the last two edges fails the deck} -body {
    set result [run_case no_f_edges [dict merge $base [list f_stop $between_edges]]]
    list [deck::failed $result] [dict exists [dict get $result figures] data_centre_ps] \
        [regexp {data edge 2 not found at both followers} [dict get $result log]]
} -result {1 0 1}

test skew-8 {R's follower missing the last two edges fails the deck} -body {
    set result [run_case no_r_edges [dict merge $base [list r_stop $between_edges]]]
    list [deck::failed $result] [dict exists [dict get $result figures] data_centre_ps] \
        [regexp {data edge 2 not found at both followers} [dict get $result log]]
} -result {1 0 1}

test skew-9 {falling edges 350 ps late at both followers fail the deck} -body {
    set result [run_case late_falls [dict merge $base {f_fall_f 350e-12 f_fall_r 350e-12}]]
    list [deck::failed $result] [dict exists [dict get $result figures] data_centre_ps] \
        [regexp {data edge 0 not in the middle of its half} [dict get $result log]]
} -result {1 0 1}

test skew-10 {a corner with no trained reference code fails the deck} -body {
    set result [run_case no_code $base -vdd 1.26 -temp -40]
    list [deck::failed $result] [dict exists [dict get $result figures] combined_ps] \
        [regexp {no trained reference code for 1.26 V and -40 C} [dict get $result log]]
} -result {1 0 1}

# The vref measure's own guard catches a failed measure, which the
# stand-in cannot make without losing the data edges first.
test skew-11 {a reference below ground stops the deck before any figure} -body {
    set result [run_case low_vref [dict merge $base {ladder_base -0.3}]]
    list [deck::failed $result] [dict exists [dict get $result figures] vref_mv] \
        [dict exists [dict get $result figures] combined_ps]
} -result {1 0 0}

cleanupTests
