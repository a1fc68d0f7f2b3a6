# ------------------------------------------------------------------
# deck_delay_glitch.test  Known-answer tests of the glitch bench's count
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

# ------------------------------------------------------------------
# Stand-in and its answers
# ------------------------------------------------------------------

set channel [open [file join $here cases decks delay_glitch strobe.spice] r]
set standin [read $channel]
close $channel

# period of the deck's strobe sources, start of the stand-in strobe
set period 1.6667e-9
set start  1.5e-9

# Whole periods that the deck counts over, followed through its own
# placing of the code steps: stage 1's inner node switches a front end
# and one stage after the strobe edges, the trunk a front end, sixteen
# stages and the root after them.
proc expected_cycles {case} {
    global period start
    set hop   [dict get $case hop_delay]
    set stage [dict get $case stage_delay]
    set inner [expr {$start + 4 * $hop + $stage}]
    set trunk [expr {$start + 5 * $hop + 16 * $stage}]

    set first_stop [expr {0.3e-9 + 6 * $period}]
    set last_rise [expr {$inner + floor(($first_stop - $inner) / $period) * $period}]
    set fall [expr {$inner + $period / 2}]
    set last_fall [expr {$fall + floor(($first_stop - $fall) / $period) * $period}]

    set event [expr {$last_rise + $period - 25e-12}]
    while {$event < $first_stop + 50e-12} {
        set event [expr {$event + $period}]
    }
    set first_event $event
    set second_event [expr {$event + 2 * $period}]
    set event [expr {$last_fall + $period - 25e-12}]
    while {$event < $second_event + 2 * $period} {
        set event [expr {$event + $period}]
    }
    set end [expr {$event + 2 * $period + 6 * $period}]

    set trunk_fall [expr {$trunk + $period / 2}]
    set from [expr {$first_event - $period}]
    set clock_fall [expr {$trunk_fall + ceil(($from - $trunk_fall) / $period) * $period}]
    expr {int(floor(($end - $period - $clock_fall) / $period))}
}

proc run_case {name case} {
    global standin period start
    set text ".param strobe_period=$period strobe_start=$start\n"
    dict for {key value} $case {
        append text ".param $key=$value\n"
    }
    deck::run delay_glitch_$name benches/delay_glitch.sp "$text$standin"
}

# Figures of a run with the rising edge counts of clk and clkb
proc counts {result} {
    set figures [dict get $result figures]
    set found {}
    foreach key {extra_edges cycles} {
        lappend found [expr {[dict exists $figures $key] ? [dict get $figures $key] : "missing"}]
    }
    foreach line [split [dict get $result log] \n] {
        if {[regexp {^signal (\d) rising edges (\d+) of} $line -> signal count]} {
            lappend found $count
        }
    }
    return $found
}

set clean {
    clock_gain 1 trunk_gain 1 trunk_stop 0 hop_delay 30e-12 stage_delay 25e-12
    glitch 0
}
set cycles [expected_cycles $clean]

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test glitch-1 {a line without glitches adds no edge} -body {
    counts [run_case clean $clean]
} -result [list 0 $cycles $cycles $cycles]

test glitch-2 {one glitch at one code step adds one edge to clk and one to clkb} -body {
    counts [run_case glitch [dict merge $clean {glitch 1}]]
} -result [list 2 $cycles [expr {$cycles + 1}] [expr {$cycles + 1}]]

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

test glitch-3 {a strobe that never toggles fails the deck} -body {
    set result [run_case no_clock [dict merge $clean {clock_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] extra_edges] \
        [regexp {no transitions at stage 1} [dict get $result log]]
} -result {1 0 1}

test glitch-4 {a trunk stuck low fails the deck} -body {
    set result [run_case stuck_trunk [dict merge $clean {trunk_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] extra_edges] \
        [regexp {no clk edge before the code steps} [dict get $result log]]
} -result {1 0 1}

test glitch-5 {a trunk that stops at the first code step counts its lost edges} -body {
    lassign [counts [run_case stopped_trunk [dict merge $clean {trunk_stop 1}]]] \
        extra cycles clk clkb
    list [expr {$extra == 2 * $cycles - $clk - $clkb}] [expr {$clk < $cycles}] \
        [expr {$clkb < $cycles}]
} -result {1 1 1}

cleanupTests
