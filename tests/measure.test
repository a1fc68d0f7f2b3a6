# ------------------------------------------------------------------
# measure.test  Known-answer tests for lib/measure.tcl
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. lib measure.tcl]

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

# Numbers match to 1e-9 relative, or within 1e-12 of an expected zero
proc approx {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e $expected a $actual {
        if {![string is double -strict $a]} {
            return 0
        }
        set limit [expr {$e == 0 ? 1e-12 : 1e-9 * abs($e)}]
        if {abs($a - $e) > $limit} {
            return 0
        }
    }
    return 1
}
customMatch approx approx

# Waveform from corner points, each segment split into equal parts
proc pwl {corner_times corner_values {parts 8}} {
    set times  [lrange $corner_times 0 0]
    set values [lrange $corner_values 0 0]
    foreach t1 [lrange $corner_times 0 end-1] t2 [lrange $corner_times 1 end] \
            v1 [lrange $corner_values 0 end-1] v2 [lrange $corner_values 1 end] {
        for {set part 1} {$part < $parts} {incr part} {
            lappend times  [expr {$t1 + ($t2 - $t1) * double($part) / $parts}]
            lappend values [expr {$v1 + ($v2 - $v1) * double($part) / $parts}]
        }
        lappend times $t2
        lappend values $v2
    }
    return [list $times $values]
}

# NRZ levels, each UI ramping from the previous level over edge seconds
proc trapezoid {levels ui edge} {
    set corner_times  [list 0.0]
    set corner_values [lrange $levels 0 0]
    set previous [lindex $levels 0]
    set index 0
    foreach level $levels {
        if {$index > 0} {
            set start [expr {$index * $ui}]
            lappend corner_times $start [expr {$start + $edge}]
            lappend corner_values $previous $level
        }
        set previous $level
        incr index
    }
    lappend corner_times [expr {$index * $ui}]
    lappend corner_values $previous
    return [pwl $corner_times $corner_values]
}

# Bits joined by straight lines between vertices at centre * ui into
# each UI, which opens a diamond eye of height 1 at that phase
proc diamond {bits ui {centre 0.5} {start 0.0} {idle 0}} {
    set corner_times  [list 0.0]
    set corner_values [list $idle]
    set before [expr {$start + ($centre - 1) * $ui}]
    if {$before > 0} {
        lappend corner_times $before
        lappend corner_values $idle
    }
    set index 0
    foreach bit $bits {
        lappend corner_times [expr {$start + ($index + $centre) * $ui}]
        lappend corner_values $bit
        incr index
    }
    lappend corner_times [expr {$start + ($index + 1) * $ui}]
    lappend corner_values [lindex $bits end]
    return [pwl $corner_times $corner_values]
}

set ui   [expr {1.0 / 1.2e9}]
set bits [measure::prbs7 40]

# ------------------------------------------------------------------
# read_table and column
# ------------------------------------------------------------------

test read_table-1 {ngspice wrdata output gives its columns in order} -body {
    dict keys [measure::read_table [file join $cases rc_step.txt]]
} -result {time v(in) v(out) i(V1)}

test read_table-2 {every row is read as numbers} -body {
    set table [measure::read_table [file join $cases rc_step.txt]]
    set time  [measure::column $table time]
    set vout  [measure::column $table v(out)]
    list [llength $time] [lindex $time 25] [lindex $vout 25] [lindex [measure::column $table i(V1)] 68]
} -match approx -result {120 1.5e-10 0.255295396 -1.72479174e-05}

test read_table-3 {pulse edges of the ngspice file cross half supply} -body {
    set table [measure::read_table [file join $cases rc_step.txt]]
    measure::crossings [measure::column $table time] [measure::column $table v(in)] 0.6
} -match approx -result {1.25e-10 5.75e-10}

test read_table-4 {missing file} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file}

test read_table-5 {empty file} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty file}

test read_table-6 {header without rows} -body {
    measure::read_table [file join $cases header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

test read_table-7 {rows without a header} -body {
    measure::read_table [file join $cases no_header.txt]
} -returnCodes error -match glob -result {*no header line*}

test read_table-8 {nan from a failed run} -body {
    measure::read_table [file join $cases bad_number.txt]
} -returnCodes error -match glob -result {*line 4: "nan" is not a number}

test read_table-9 {garbled number} -body {
    measure::read_table [file join $cases garbled_number.txt]
} -returnCodes error -match glob -result {*line 5: "1.17000.00e+00" is not a number}

test read_table-10 {row with a missing field} -body {
    measure::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*line 4 has 3 fields, header has 4}

test read_table-11 {repeated time} -body {
    measure::read_table [file join $cases time_repeated.txt]
} -returnCodes error -match glob -result {*line 5: time does not increase}

test read_table-12 {time going back} -body {
    measure::read_table [file join $cases time_backwards.txt]
} -returnCodes error -match glob -result {*line 4: time does not increase}

test read_table-13 {repeated column name} -body {
    measure::read_table [file join $cases repeated_name.txt]
} -returnCodes error -match glob -result {*repeated column name*}

test column-1 {absent column} -body {
    set table [measure::read_table [file join $cases rc_step.txt]]
    measure::column $table v(pad)
} -returnCodes error -match glob -result {no column "v(pad)"*}

test package-1 {package is provided} -body {
    package present hardix_measure
} -result 1.0

# ------------------------------------------------------------------
# prbs7
# ------------------------------------------------------------------

test prbs7-1 {default seed gives the seed and then b(n) = b(n-6) xor b(n-7)} -body {
    join [measure::prbs7 30] ""
} -result 111111100000010000011000010100

test prbs7-2 {the period is exactly 127 bits} -body {
    set sequence [measure::prbs7 254]
    set periods {}
    for {set period 1} {$period <= 127} {incr period} {
        if {[lrange $sequence 0 end-$period] eq [lrange $sequence $period end]} {
            lappend periods $period
        }
    }
    set periods
} -result 127

test prbs7-3 {one period holds 64 ones and runs of at most 7 ones and 6 zeros} -body {
    set period [join [measure::prbs7 127] ""]
    list [regexp -all 1 $period] [string first 11111111 $period$period] \
        [string first 0000000 $period$period] [string first 000000 $period]
} -result {64 -1 -1 7}

test prbs7-4 {the first seven bits are the seed, most significant first} -body {
    list [measure::prbs7 7 0x01] [measure::prbs7 7 0x40] [measure::prbs7 7 0x35]
} -result {{0 0 0 0 0 0 1} {1 0 0 0 0 0 0} {0 1 1 0 1 0 1}}

test prbs7-5 {every seed gives a rotation of the same sequence} -body {
    set twice [join [measure::prbs7 254] ""]
    set missing {}
    for {set seed 1} {$seed < 128} {incr seed} {
        if {[string first [join [measure::prbs7 127 $seed] ""] $twice] < 0} {
            lappend missing $seed
        }
    }
    set missing
} -result {}

test prbs7-6 {zero count} -body {
    measure::prbs7 0
} -result {}

test prbs7-7 {seed 0 locks the register} -body {
    measure::prbs7 10 0
} -returnCodes error -match glob -result {*seed*}

test prbs7-8 {seed wider than 7 bits} -body {
    measure::prbs7 10 128
} -returnCodes error -match glob -result {*seed*}

test prbs7-9 {negative seed} -body {
    measure::prbs7 10 -1
} -returnCodes error -match glob -result {*seed*}

# ------------------------------------------------------------------
# value_at, crossings and decide
# ------------------------------------------------------------------

set ramp_times  {0.0 1e-9 3e-9 4e-9}
set ramp_values {0.0 1.0 0.2 0.2}

test value_at-1 {interpolation on rising, falling and flat segments} -body {
    lmap t {0.0 0.25e-9 1e-9 2e-9 3.5e-9 4e-9} {
        measure::value_at $ramp_times $ramp_values $t
    }
} -match approx -result {0.0 0.25 1.0 0.6 0.2 0.2}

test value_at-2 {before the waveform} -body {
    measure::value_at $ramp_times $ramp_values -1e-12
} -returnCodes error -match glob -result {*outside the waveform*}

test value_at-3 {after the waveform} -body {
    measure::value_at $ramp_times $ramp_values 4.001e-9
} -returnCodes error -match glob -result {*outside the waveform*}

test value_at-4 {times and values of different length} -body {
    measure::value_at $ramp_times {0.0 1.0} 1e-9
} -returnCodes error -match glob -result {*4 times but 2 values}

# Rise over 1 ns, fall over 2 ns
set pulse_times  {0.0 1e-9 2e-9 3e-9 5e-9 6e-9}
set pulse_values {0.0 0.0 1.0 1.0 0.0 0.0}

test crossings-1 {both edges in time order} -body {
    measure::crossings $pulse_times $pulse_values 0.25
} -match approx -result {1.25e-9 4.5e-9}

test crossings-2 {rising edge only} -body {
    measure::crossings $pulse_times $pulse_values 0.25 rise
} -match approx -result {1.25e-9}

test crossings-3 {falling edge only} -body {
    measure::crossings $pulse_times $pulse_values 0.25 fall
} -match approx -result {4.5e-9}

test crossings-4 {threshold on the other side of mid swing} -body {
    measure::crossings $pulse_times $pulse_values 0.75
} -match approx -result {1.75e-9 3.5e-9}

test crossings-5 {a sample on the threshold is one crossing} -body {
    measure::crossings {0.0 1e-9 2e-9 3e-9} {0.0 0.5 1.0 0.0} 0.5
} -match approx -result {1e-9 2.5e-9}

test crossings-6 {a flat run on the threshold crosses where it begins} -body {
    measure::crossings {0.0 1e-9 2e-9 3e-9 4e-9 5e-9} {1.0 0.5 0.5 0.5 0.0 0.0} 0.5
} -match approx -result {1e-9}

test crossings-7 {a touch of the threshold is no crossing} -body {
    measure::crossings {0.0 1e-9 2e-9} {0.0 0.5 0.0} 0.5
} -result {}

test crossings-8 {dense waveform crosses midway between unequal bits} -body {
    lassign [diamond $bits $ui 0.5 $ui] times values
    set rises {}
    set falls {}
    set index 1
    foreach previous [concat 0 [lrange $bits 0 end-1]] next $bits {
        if {$next > $previous} {
            lappend rises [expr {$index * $ui}]
        } elseif {$next < $previous} {
            lappend falls [expr {$index * $ui}]
        }
        incr index
    }
    list [approx $rises [measure::crossings $times $values 0.5 rise]] \
        [approx $falls [measure::crossings $times $values 0.5 fall]] \
        [llength [measure::crossings $times $values 0.5]] [expr {[llength $rises] + [llength $falls]}]
} -result {1 1 14 14}

test crossings-9 {unknown direction} -body {
    measure::crossings $pulse_times $pulse_values 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test decide-1 {a value on the threshold decides 0} -body {
    measure::decide {0 1 2 3 5 6} {0.0 0.0 1.0 1.0 0.0 0.0} 0.5 {0.5 1.5 1.6 2.5 3.8 4 5.5}
} -result {0 0 1 1 1 0 0}

test decide-2 {a sample time outside the waveform} -body {
    measure::decide $pulse_times $pulse_values 0.5 {1e-9 7e-9}
} -returnCodes error -match glob -result {*outside the waveform*}

# ------------------------------------------------------------------
# align
# ------------------------------------------------------------------

set period [measure::prbs7 127]

proc rotate {sent offset count} {
    set length [llength $sent]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lindex $sent [expr {($i + $offset) % $length}]]
    }
    return $result
}

test align-1 {offset of a clean rotated copy} -body {
    measure::align [rotate $period 37 200] $period
} -result {errors 0 bits 200 offset 37}

test align-2 {offsets at both ends of the period} -body {
    list [dict get [measure::align [rotate $period 0 127] $period] offset] \
        [dict get [measure::align [rotate $period 126 127] $period] offset]
} -result {0 126}

test align-3 {flipped bits are counted once each} -body {
    set received [rotate $period 90 300]
    foreach index {3 150 299} {
        lset received $index [expr {1 - [lindex $received $index]}]
    }
    measure::align $received $period
} -result {errors 3 bits 300 offset 90}

test align-4 {a tie goes to the smallest offset} -body {
    measure::align {1 0 1 0 1 0 1 0 1 0 1 0 1 0} {0 1 0 1}
} -result {errors 0 bits 14 offset 1}

test align-5 {a stuck lane is not aligned to zero errors} -body {
    dict get [measure::align [lrepeat 127 0] $period] errors
} -result 64

test align-6 {13 bits cannot fix an offset} -body {
    measure::align [rotate $period 5 13] $period
} -returnCodes error -match glob -result {*at least 14*}

test align-7 {empty sent pattern} -body {
    measure::align [rotate $period 5 20] {}
} -returnCodes error -match glob -result {sent is empty}

test align-8 {empty received list} -body {
    measure::align {} $period
} -returnCodes error -match glob -result {received is empty}

test align-9 {a value other than 0 and 1} -body {
    measure::align [concat [rotate $period 5 20] 2] $period
} -returnCodes error -match glob -result {received holds "2"*}

# ------------------------------------------------------------------
# eye_height
# ------------------------------------------------------------------

# Index of the first or last UI whose bit differs from the one before
proc first_change {bits value} {
    for {set i 1} {$i < [llength $bits]} {incr i} {
        if {[lindex $bits $i] == $value && [lindex $bits $i-1] != $value} {
            return $i
        }
    }
}
proc last_change {bits value} {
    for {set i [expr {[llength $bits] - 1}]} {$i > 0} {incr i -1} {
        if {[lindex $bits $i] == $value && [lindex $bits $i-1] != $value} {
            return $i
        }
    }
}

# Levels 1 and 0, with one 1 at 0.9 V and one 0 at 0.25 V. Both follow
# the opposite bit, so their ramps never beat the flat top and the
# eye is 0.65 V from the first bin past the 0.4 UI edge.
proc uneven_levels {bits low_one high_zero} {
    set levels [lmap bit $bits {expr {double($bit)}}]
    lset levels $low_one 0.9
    lset levels $high_zero 0.25
    return $levels
}

test eye_height-1 {trapezoid eye, low 1 early and high 0 late} -body {
    set levels [uneven_levels $bits [first_change $bits 1] [last_change $bits 0]]
    lassign [trapezoid $levels $ui [expr {0.4 * $ui}]] times values
    set eye [measure::eye_height $times $values $ui 0.0 $bits]
    list [dict get $eye height] [dict get $eye phase] [dict get $eye count]
} -match approx -result [list 0.65 [expr {26 * $ui / 64}] 40]

test eye_height-2 {trapezoid eye, high 0 early and low 1 late} -body {
    set levels [uneven_levels $bits [last_change $bits 1] [first_change $bits 0]]
    lassign [trapezoid $levels $ui [expr {0.4 * $ui}]] times values
    set eye [measure::eye_height $times $values $ui 0.0 $bits]
    list [dict get $eye height] [dict get $eye phase] [dict get $eye count]
} -match approx -result [list 0.65 [expr {26 * $ui / 64}] 40]

test eye_height-3 {eye open early in the UI} -body {
    lassign [diamond $bits $ui 0.25] times values
    set eye [measure::eye_height $times $values $ui 0.0 $bits]
    list [dict get $eye height] [dict get $eye phase]
} -match approx -result [list 1.0 [expr {0.25 * $ui}]]

test eye_height-4 {eye open late in the UI} -body {
    lassign [diamond $bits $ui 0.75] times values
    set eye [measure::eye_height $times $values $ui 0.0 $bits]
    list [dict get $eye height] [dict get $eye phase]
} -match approx -result [list 1.0 [expr {0.75 * $ui}]]

# A UI of 1 s keeps every sample exact, so the two phases really tie
test eye_height-5 {of two equal phases the earlier is kept} -body {
    lassign [diamond $bits 1.0 0.375 1.0] times values
    set eye [measure::eye_height $times $values 1.0 1.0 $bits 4]
    list [dict get $eye height] [dict get $eye phase]
} -result {0.75 0.25}

test eye_height-6 {inverted bits give a closed eye of -1 V} -body {
    lassign [diamond $bits $ui 0.5] times values
    set inverted [lmap bit $bits {expr {1 - $bit}}]
    dict get [measure::eye_height $times $values $ui 0.0 $inverted] height
} -match approx -result -1.0

test eye_height-7 {bits one UI late leave no eye, at the UI start} -body {
    lassign [diamond $bits $ui 0.5] times values
    set eye [measure::eye_height $times $values $ui $ui $bits]
    list [dict get $eye height] [dict get $eye phase]
} -match approx -result {0.0 0.0}

test eye_height-8 {UIs outside the waveform are skipped} -body {
    lassign [diamond $bits $ui 0.5 [expr {2.5 * $ui}]] times values
    set short [expr {[lsearch -real -bisect $times [expr {35.7 * $ui}]] + 1}]
    set times  [lrange $times 0 $short]
    set values [lrange $values 0 $short]
    set eye [measure::eye_height $times $values $ui [expr {-0.5 * $ui}] [concat 0 0 0 $bits]]
    list [dict get $eye height] [dict get $eye count]
} -match approx -result {1.0 35}

test eye_height-9 {fewer than 8 ones} -body {
    lassign [diamond $bits $ui] times values
    measure::eye_height $times $values $ui 0.0 [concat [lrepeat 30 0] [lrepeat 7 1]]
} -returnCodes error -match glob -result {*8 UIs of each bit*7 ones*}

test eye_height-10 {fewer than 8 zeros inside the waveform} -body {
    lassign [diamond $bits $ui] times values
    measure::eye_height $times $values $ui 0.0 [concat [lrepeat 34 1] [lrepeat 20 0]]
} -returnCodes error -match glob -result {*8 UIs of each bit*34 ones and 7 zeros}

# ------------------------------------------------------------------
# eye_width
# ------------------------------------------------------------------

# NRZ with rising edges ramping over 0.4 UI from the UI start and
# falling edges over 0.2 UI from 0.2 UI, so every rising edge crosses
# 0.5 at 0.2 UI and every falling edge at 0.3 UI. The eye is open from
# 0.3 to 1.2 UI, 0.9 UI wide. Labelled from 0.25 UI, phases 7 to 121 of
# 128 are open.
proc split_edges {bits ui rise_start rise_edge fall_start fall_edge} {
    set corner_times  [list 0.0]
    set corner_values [list [lindex $bits 0]]
    set previous [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$index > 0 && $bit != $previous} {
            if {$bit} {
                set start [expr {($index + $rise_start) * $ui}]
                set edge  [expr {$rise_edge * $ui}]
            } else {
                set start [expr {($index + $fall_start) * $ui}]
                set edge  [expr {$fall_edge * $ui}]
            }
            lappend corner_times $start [expr {$start + $edge}]
            lappend corner_values $previous $bit
        }
        set previous $bit
        incr index
    }
    lappend corner_times [expr {($index + 1) * $ui}]
    lappend corner_values $previous
    pwl $corner_times $corner_values
}

test eye_width-1 {rising edges cross early, falling edges late} -body {
    lassign [split_edges $bits $ui 0.0 0.4 0.2 0.2] times values
    set eye [measure::eye_width $times $values $ui [expr {0.25 * $ui}] $bits 0.5]
    list [dict get $eye width] [dict get $eye start] [dict get $eye count]
} -match approx -result [list [expr {115 * $ui / 128}] [expr {7 * $ui / 128}] 40]

test eye_width-2 {falling edges cross early, rising edges late} -body {
    lassign [split_edges $bits $ui 0.2 0.2 0.0 0.4] times values
    set eye [measure::eye_width $times $values $ui [expr {0.25 * $ui}] $bits 0.5]
    list [dict get $eye width] [dict get $eye start]
} -match approx -result [list [expr {115 * $ui / 128}] [expr {7 * $ui / 128}]]

# The diamond starts from an idle 0, so its first UI is left out
set later [lrange $bits 1 end]

test eye_width-3 {a diamond is open but at the crossing phase} -body {
    lassign [diamond $bits $ui 0.5] times values
    dict get [measure::eye_width $times $values $ui $ui $later 0.5] width
} -match approx -result [expr {127 * $ui / 128}]

test eye_width-4 {a threshold near the top narrows the eye} -body {
    lassign [diamond $bits $ui 0.5] times values
    dict get [measure::eye_width $times $values $ui $ui $later 0.75] width
} -match approx -result [expr {63 * $ui / 128}]

# One 1 dips below the threshold at one phase, which splits the open
# phases into two runs; the longer is kept wherever the dip lies
proc dipped {bits ui phase} {
    lassign [diamond $bits $ui 0.5] times values
    set one [lsearch -exact [lrange $bits 4 end] 1]
    set at [expr {(4 + $one + $phase) * $ui}]
    set points {}
    foreach t $times v $values {
        lappend points [list $t $v]
    }
    lappend points [list [expr {$at - 1e-4 * $ui}] 0.9] [list $at 0.1] [list [expr {$at + 1e-4 * $ui}] 0.9]
    set points [lsort -real -index 0 $points]
    list [lmap p $points {lindex $p 0}] [lmap p $points {lindex $p 1}]
}

test eye_width-5 {dip late in the UI leaves the longer run early} -body {
    lassign [dipped $bits $ui [expr {96.0 / 128}]] times values
    set eye [measure::eye_width $times $values $ui $ui $later 0.5]
    list [dict get $eye width] [dict get $eye start]
} -match approx -result [list [expr {95 * $ui / 128}] [expr {1 * $ui / 128}]]

test eye_width-6 {dip early in the UI leaves the longer run late} -body {
    lassign [dipped $bits $ui [expr {32.0 / 128}]] times values
    set eye [measure::eye_width $times $values $ui $ui $later 0.5]
    list [dict get $eye width] [dict get $eye start]
} -match approx -result [list [expr {95 * $ui / 128}] [expr {33 * $ui / 128}]]

test eye_width-7 {inverted bits leave no opening} -body {
    lassign [diamond $bits $ui 0.5] times values
    set inverted [lmap bit $later {expr {1 - $bit}}]
    dict get [measure::eye_width $times $values $ui $ui $inverted 0.5] width
} -match approx -result 0.0

test eye_width-8 {garbled threshold} -body {
    lassign [diamond $bits $ui] times values
    measure::eye_width $times $values $ui 0.0 $bits half
} -returnCodes error -match glob -result {threshold must be a number*}

test eye_width-9 {fewer than 8 zeros} -body {
    lassign [diamond $bits $ui] times values
    measure::eye_width $times $values $ui 0.0 [concat [lrepeat 34 1] [lrepeat 7 0]] 0.5
} -returnCodes error -match glob -result {*8 UIs of each bit*}

# ------------------------------------------------------------------
# find_start
# ------------------------------------------------------------------

# The sequence arrives 6.3 UI into the waveform after idle zeros
set arrival [expr {6.3 * $ui}]

test find_start-1 {arrival late in the search range} -body {
    lassign [diamond $bits $ui 0.5 $arrival] times values
    set found [measure::find_start $times $values 0.5 $ui $bits \
                   [expr {$arrival - 5 * $ui}] [expr {$arrival + 0.2 * $ui}] 52]
    set centre [expr {[dict get $found t0] + [dict get $found phase]}]
    list [dict get $found height] [expr {abs($centre - $arrival - 0.5 * $ui) < 1e-3 * $ui}]
} -match approx -result {1.0 1}

test find_start-2 {arrival early in the search range} -body {
    lassign [diamond $bits $ui 0.5 $arrival] times values
    set found [measure::find_start $times $values 0.5 $ui $bits \
                   [expr {$arrival - 0.2 * $ui}] [expr {$arrival + 5 * $ui}] 52]
    set centre [expr {[dict get $found t0] + [dict get $found phase]}]
    list [dict get $found height] [expr {abs($centre - $arrival - 0.5 * $ui) < 1e-3 * $ui}]
} -match approx -result {1.0 1}

test find_start-3 {start stays inside the range} -body {
    lassign [diamond $bits $ui 0.5 $arrival] times values
    set t_lo [expr {$arrival - 3 * $ui}]
    set t_hi [expr {$arrival + 3 * $ui}]
    set t0 [dict get [measure::find_start $times $values 0.5 $ui $bits $t_lo $t_hi] t0]
    expr {$t0 >= $t_lo && $t0 < $t_hi && abs($t0 - $arrival) <= 0.5 * $ui}
} -result 1

test find_start-4 {every start tried is on the grid from t_lo} -body {
    lassign [diamond $bits $ui 0.5 $arrival] times values
    set t_lo [expr {$arrival - 0.5 * $ui}]
    set t_hi [expr {$arrival + 1.5 * $ui}]
    set single [measure::find_start $times $values 0.5 $ui $bits $t_lo $t_hi 1]
    set double [measure::find_start $times $values 0.5 $ui $bits $t_lo $t_hi 2]
    list [dict get $single t0] [dict get $double t0]
} -match approx -result [list [expr {$arrival - 0.5 * $ui}] [expr {$arrival + 0.5 * $ui}]]

test find_start-5 {of two equal starts the earlier is kept} -body {
    lassign [diamond $bits 1.0 0.5 1.0] times values
    measure::find_start $times $values 0.5 1.0 $bits 1.0 2.0 2
} -result {height 1.0 phase 0.5 count 40 t0 1.0}

test find_start-6 {empty search range} -body {
    lassign [diamond $bits $ui] times values
    measure::find_start $times $values 0.5 $ui $bits 1e-9 1e-9
} -returnCodes error -match glob -result {*must be later than*}

# ------------------------------------------------------------------
# supply_energy
# ------------------------------------------------------------------

set supply_times {}
set ramp_current {}
for {set i 0} {$i <= 10} {incr i} {
    lappend supply_times [expr {$i * 1e-9}]
    lappend ramp_current [expr {-0.4e-3 * $i}]
}

test supply_energy-1 {constant 2 mA from 1.2 V for 3 ns} -body {
    measure::supply_energy $supply_times [lrepeat 11 -2e-3] 1.2 1.5e-9 4.5e-9
} -match approx -result 7.2e-12

test supply_energy-2 {ramp to 4 mA over 10 ns} -body {
    measure::supply_energy $supply_times $ramp_current 1.2 0.0 10e-9
} -match approx -result 24e-12

test supply_energy-3 {ramp between samples at both ends} -body {
    measure::supply_energy $supply_times $ramp_current 1.2 2.5e-9 7.5e-9
} -match approx -result 12e-12

test supply_energy-4 {window inside one time step} -body {
    measure::supply_energy $supply_times $ramp_current 1.2 2.2e-9 2.7e-9
} -match approx -result [expr {1.2 * 0.4e6 * (2.7e-9 ** 2 - 2.2e-9 ** 2) / 2}]

test supply_energy-5 {current into the source is negative energy} -body {
    measure::supply_energy $supply_times [lrepeat 11 1e-3] 0.6 0.0 2e-9
} -match approx -result -1.2e-12

test supply_energy-6 {ngspice RC step draws 1.2 V times the charge on 100 fF} -body {
    set table [measure::read_table [file join $cases rc_step.txt]]
    set time  [measure::column $table time]
    set stored [expr {1.2 * 100e-15 * [measure::value_at $time [measure::column $table v(out)] 550e-12]}]
    set energy [measure::supply_energy $time [measure::column $table i(V1)] 1.2 0.0 550e-12]
    expr {abs($energy / $stored - 1) < 1e-3}
} -result 1

test supply_energy-7 {window of zero length} -body {
    measure::supply_energy $supply_times $ramp_current 1.2 5e-9 5e-9
} -returnCodes error -match glob -result {*must be later than*}

test supply_energy-8 {window beyond the waveform} -body {
    measure::supply_energy $supply_times $ramp_current 1.2 1e-9 11e-9
} -returnCodes error -match glob -result {*outside the waveform*}

cleanupTests
