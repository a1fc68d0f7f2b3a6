# ------------------------------------------------------------------
# deck_delay.test  Known-answer tests of the delay bench's measures
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

# ------------------------------------------------------------------
# Stand-in and its answers
# ------------------------------------------------------------------

set channel [open [file join $here cases decks delay strobe.spice] r]
set standin [read $channel]
close $channel

# strobe sources of the deck: period, first rising mid-edge, edge time
set period      1.6667e-9
set first_rise  0.325e-9
set source_edge 50e-12

# The stand-in's delays count from 250 ps after the sources' edges, so
# that every node crosses after the pad crossing it is timed from.
set offset 250e-12

# Complex helpers for the pad wire
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Far pad over driver source of the deck's 3 mm wire: the stand-in
# driver's 50 ohm, the near pad, six RC sections and the far pad
proc wire_gain {omega} {
    set z [cdiv {1 0} [list 1e-9 [expr {$omega * 220e-15}]]]
    set gain {1 0}
    foreach cap {70e-15 70e-15 70e-15 70e-15 70e-15 150e-15} {
        set series [cadd {90.5 0} $z]
        set gain [cmul $gain [cdiv $z $series]]
        set z [cdiv {1 0} [cadd [cdiv {1 0} $series] [list 0 [expr {$omega * $cap}]]]]
    }
    cmul $gain [cdiv $z [cadd {50 0} $z]]
}

# Pad crossing behind the source crossing, in steady state, from the
# Fourier series of the sources' trapezoid through the wire
proc pad_lag {} {
    global period source_edge
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi / $period}]
    set terms {}
    for {set n 1} {$n < 400} {incr n 2} {
        set x [expr {$n * $omega * $source_edge / 2}]
        lassign [wire_gain [expr {$n * $omega}]] re im
        lappend terms $n [expr {4 / ($n * $pi) * sin($x) / $x * hypot($re, $im)}] \
            [expr {atan2($im, $re)}]
    }
    set low 0.0
    set high [expr {$period / 4}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set sum 0.0
        foreach {n amplitude phase} $terms {
            set sum [expr {$sum + $amplitude * sin($n * $omega * $middle + $phase)}]
        }
        if {$sum < 0} {set low $middle} else {set high $middle}
    }
    return $low
}
set lag [pad_lag]

# Step of one unit, rising or falling
proc unit_step {case unit polarity} {
    foreach special {a b} {
        if {$unit == [dict get $case unit_$special]} {
            return [dict get $case ${polarity}_$special]
        }
    }
    dict get $case step_$polarity
}

# Figures the deck must print for a case, in ps and %
proc expected {case} {
    global period offset lag
    set hop [dict get $case hop_delay]
    foreach polarity {rise fall} {
        set delay($polarity) [expr {6 * $hop + 16 * [dict get $case stage_$polarity]
                                    + $offset - $lag}]
        set range($polarity) 0.0
    }
    set zero_r $delay(rise)
    set zero_f $delay(fall)
    set min_step 1.0
    set max_step -1.0
    for {set unit 1} {$unit <= 127} {incr unit} {
        foreach polarity {rise fall} {
            set step [unit_step $case $unit $polarity]
            set range($polarity) [expr {$range($polarity) + $step}]
            set min_step [expr {min($min_step, $step)}]
            set max_step [expr {max($max_step, $step)}]
        }
    }
    set last [expr {max([unit_step $case 127 rise], [unit_step $case 127 fall])}]
    set skew [expr {16 * ([dict get $case stage_fall] - [dict get $case stage_rise])
                    + $range(fall) - $range(rise)}]
    dict create \
        min_step_ps      [expr {$min_step * 1e12}] \
        max_step_ps      [expr {$max_step * 1e12}] \
        range_ps         [expr {min($range(rise), $range(fall)) * 1e12}] \
        step_last_ps     [expr {$last * 1e12}] \
        delay_code0_ps   [expr {$zero_r * 1e12}] \
        delay_code127_ps [expr {($zero_r + $range(rise)) * 1e12}] \
        f_code0_ps       [expr {$zero_f * 1e12}] \
        f_code127_ps     [expr {($zero_f + $range(fall)) * 1e12}] \
        duty_pct         [expr {100 * (0.5 + $skew / $period)}] \
        clk_swing_v      1.2 \
        strobe_energy_code0_pj_per_bit   [strobe_energy $case 0] \
        strobe_energy_code127_pj_per_bit [strobe_energy $case 127]
}

# Strobe block and eighteen stubs over the sixteen data bits of a
# period, in pJ/bit; the ripples cancel over whole periods, and the
# drivers and byte_load are not counted
proc strobe_energy {case code} {
    global period
    set current [expr {[dict get $case path_current] + $code * [dict get $case unit_current]
                       + 18 * [dict get $case stub_current]}]
    expr {1.2 * $current * $period / 16 * 1e12}
}

# Run the deck on the stand-in with a case's parameters
proc run_case {name case} {
    global standin period first_rise offset
    # The pad crossing, which the deck interpolates between time
    # points, lands within 0.05 ps only with the tighter tolerance.
    set text ".option reltol=1e-4\n"
    append text ".param strobe_period=$period strobe_start=[expr {$first_rise + $offset}]\n"
    dict for {key value} $case {
        append text ".param $key=$value\n"
    }
    deck::run delay_$name benches/delay.sp "$text$standin"
}

# Figures of a run against the expected ones, as a list of misses;
# the clkb delays come from the deck's echo line
proc misses {result case} {
    set tolerance {
        min_step_ps 0.15 max_step_ps 0.15 range_ps 0.3 step_last_ps 0.15
        delay_code0_ps 0.3 delay_code127_ps 0.3 f_code0_ps 0.3 f_code127_ps 0.3
        duty_pct 0.01 clk_swing_v 0.001
        strobe_energy_code0_pj_per_bit 0.0005 strobe_energy_code127_pj_per_bit 0.0005
    }
    if {[deck::failed $result]} {
        return [list "deck failed: [lindex [split [string trim [dict get $result log]] \n] end-1]"]
    }
    set figures [dict get $result figures]
    if {[regexp {clkb edge \(F\): (\S+) ps at code 0, (\S+) ps at code 127} \
            [dict get $result log] -> f0 f127]} {
        dict set figures f_code0_ps $f0
        dict set figures f_code127_ps $f127
    }
    set found {}
    dict for {key value} [expected $case] {
        if {![dict exists $figures $key]} {
            lappend found "$key missing"
        } elseif {abs([dict get $figures $key] - $value) > [dict get $tolerance $key]} {
            lappend found "$key [dict get $figures $key], expected [format %.3f $value]"
        }
    }
    return $found
}

# Delays that the deck wrote for every code, against the expected ones,
# as a list of misses
proc code_misses {name case} {
    global offset lag
    set path [file join $deck::root build deck_tests delay_$name delays.txt]
    if {![file exists $path]} {
        return [list "no delays.txt"]
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set hop [dict get $case hop_delay]
    foreach polarity {rise fall} {
        set delay($polarity) [expr {6 * $hop + 16 * [dict get $case stage_$polarity]
                                    + $offset - $lag}]
    }
    set found {}
    set code 0
    foreach line [lrange $lines 1 end] {
        if {$code > 0} {
            foreach polarity {rise fall} {
                set delay($polarity) [expr {$delay($polarity) + [unit_step $case $code $polarity]}]
            }
        }
        lassign $line number rise fall
        if {$number != $code
                || abs($rise - $delay(rise) * 1e12) > 0.15
                || abs($fall - $delay(fall) * 1e12) > 0.15} {
            lappend found $line
        }
        incr code
    }
    if {$code != 128} {
        lappend found "$code codes"
    }
    lrange $found 0 4
}

# Base case: the smallest step is a rising one (unit 37), the largest
# a falling one (unit 90), the rising range is the shorter and the last
# step is largest falling.
set base {
    hop_delay 30e-12 stage_rise 21e-12 stage_fall 22e-12
    step_rise 1.0e-12 step_fall 1.2e-12
    unit_a 37 rise_a 0.4e-12 fall_a 1.3e-12
    unit_b 90 rise_b 1.1e-12 fall_b 3.0e-12
    stuck_unit 0 driver_gain 1
    path_current 1e-3 unit_current 2e-6 path_ripple 3e-3
    stub_current 50e-6 stub_ripple 100e-6 driver_current 0.3e-3 other_current 0.5e-3
}

# Mirror: each worst on the other polarity, a falling step of unit 37
# that is negative, and a supply current that falls with the code
set mirror [dict merge $base {
    step_rise 1.2e-12 step_fall 1.0e-12
    rise_a 1.3e-12 fall_a -0.6e-12
    rise_b 3.0e-12 fall_b 1.1e-12
    unit_current -3e-6 stub_current 80e-6
}]

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test delay-1 {steps, range, delays, duty and swing of a known line} -body {
    misses [run_case base $base] $base
} -result {}

test delay-2 {delay of every code, rising and falling} -body {
    code_misses base $base
} -result {}

test delay-3 {every worst taken from the other polarity} -body {
    set mirror_result [run_case mirror $mirror]
    misses $mirror_result $mirror
} -result {}

test delay-4 {a negative step reads as a negative smallest step} -body {
    expr {[deck::figure $mirror_result min_step_ps] < 0}
} -result 1

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

test delay-5 {a line that stops at unit 20 fails the deck} -body {
    set result [run_case stuck [dict merge $base {stuck_unit 20}]]
    list [deck::failed $result] [dict exists [dict get $result figures] range_ps] \
        [regexp {edges lost} [dict get $result log]]
} -result {1 0 1}

test delay-6 {strobe drivers that never toggle fail the deck} -body {
    set result [run_case dead [dict merge $base {driver_gain 0}]]
    list [deck::failed $result] [dict exists [dict get $result figures] min_step_ps] \
        [regexp {no transition at stage 1} [dict get $result log]]
} -result {1 0 1}

test delay-7 {a strobe path that draws no supply current fails the deck} -body {
    set result [run_case unpowered [dict merge $base {
        path_current 0 unit_current 0 path_ripple 0 stub_current 0 stub_ripple 0
    }]]
    list [deck::failed $result] \
        [dict exists [dict get $result figures] strobe_energy_code0_pj_per_bit] \
        [regexp {no strobe supply charge} [dict get $result log]]
} -result {1 0 1}

cleanupTests
