# ------------------------------------------------------------------
# lane.test  Strobe phase and bit registration procedures
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require hardix_lane

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# NRZ waveform of a bit list with linear edges
proc nrz {bits ui delay edge high} {
    set times {0.0}
    set values [list [expr {[lindex $bits 0] ? $high : 0.0}]]
    set level [lindex $values 0]
    set count [llength $bits]
    for {set i 1} {$i < $count} {incr i} {
        set next [expr {[lindex $bits $i] ? $high : 0.0}]
        if {$next != $level} {
            set t [expr {$delay + $i * $ui - $edge / 2}]
            lappend times $t [expr {$t + $edge}]
            lappend values $level $next
            set level $next
        }
    }
    lappend times [expr {$delay + $count * $ui}]
    lappend values $level
    list $times $values
}

# ------------------------------------------------------------------
# Phase arithmetic
# ------------------------------------------------------------------
test wrap-1 {negative values fold up} -body {
    near [lane::wrap -0.25 1.0] 0.75 1e-12
} -result 1

test wrap-2 {period must be positive} -body {
    lane::wrap 0.5 0
} -returnCodes error -match glob -result {*positive*}

test phase-error-1 {late edge is positive, early negative} -body {
    list [near [lane::phase_error 0.0 0.1 1.0] 0.1 1e-12] \
         [near [lane::phase_error 0.1 0.0 1.0] -0.1 1e-12]
} -result {1 1}

test phase-error-2 {shortest way round the period} -body {
    near [lane::phase_error 0.9 0.1 1.0] 0.2 1e-12
} -result 1

test circular-mean-1 {plain mean away from the wrap} -body {
    near [lane::circular_mean {0.10 0.12 0.14 2.12} 1.0] 0.12 1e-9
} -result 1

test circular-mean-2 {events across the wrap} -body {
    set mean [lane::circular_mean {0.95 1.05 2.95 3.05} 1.0]
    expr {[near $mean 0.0 1e-9] || [near $mean 1.0 1e-9]}
} -result 1

test circular-mean-3 {events spread over the whole period fail} -body {
    lane::circular_mean {0.0 0.25 0.5 0.75} 1.0
} -returnCodes error -match glob -result {*spread*}

test circular-mean-4 {no events fail} -body {
    lane::circular_mean {} 1.0
} -returnCodes error -match glob -result {*no events*}

# ------------------------------------------------------------------
# Strobe code
# ------------------------------------------------------------------
# A line of 10 ps a code, clk at 100 ps at code 0, UI of 833 ps:
# clock phases modulo 1666 ps at codes 0, 64 and 127.
set ui 833e-12
set phases [list 100e-12 740e-12 1370e-12]

test unwrap-1 {delays unwrap across the clock period} -body {
    set delays [lane::unwrap_delays {0 64 127} {1.5 0.3 1.2} 2.0]
    list [near [lindex $delays 1] 0.8 1e-12] [near [lindex $delays 2] 1.7 1e-12]
} -result {1 1}

test unwrap-2 {codes out of order fail} -body {
    lane::unwrap_delays {0 127 64} {0 0 0} 2.0
} -returnCodes error -match glob -result {*ascend*}

test choose-code-1 {code that puts clk on the target} -body {
    lane::choose_code {0 64 127} $phases 500e-12 $ui
} -result 40

test choose-code-2 {target behind clk wraps by one UI} -body {
    lane::choose_code {0 64 127} $phases 50e-12 $ui
} -result 78

test choose-code-3 {least delay wins where two codes reach the target} -body {
    # 150 ps is reached at code 5 and again one UI later at code 88
    lane::choose_code {0 64 127} $phases 150e-12 $ui
} -result 5

test choose-code-4 {a line shorter than the gap fails} -body {
    lane::choose_code {0 64 127} [list 100e-12 164e-12 227e-12] 600e-12 $ui
} -returnCodes error -match glob -result {*no code reaches*}

test choose-code-5 {unequal slopes in the two halves} -body {
    # 5 ps a code up to 64, then 15 ps a code
    set uneven [list 100e-12 420e-12 1365e-12]
    list [lane::choose_code {0 64 127} $uneven 400e-12 $ui] \
         [lane::choose_code {0 64 127} $uneven 570e-12 $ui]
} -result {60 74}

# ------------------------------------------------------------------
# Bits at a pad
# ------------------------------------------------------------------
set pattern {1 0 1 1 0 0 0 1 1 1 0 1 0 0 1 0 1 1 1 1 0 0 0 0 1 0 0 1 1 0 1}

test pattern-from-1 {circular offset} -body {
    lane::pattern_from {1 0 0 1 1} 3 7
} -result {1 1 1 0 0 1 1}

test register-1 {sample centre and pattern offset of a delayed NRZ} -body {
    set bits [lane::pattern_from $pattern 5 90]
    lassign [nrz $bits 1e-9 0.30e-9 0.1e-9 1.2] times values
    set found [lane::register_bits $times $values 0.6 1e-9 10e-9 60 $pattern 40]
    # bit 10 of the train occupies 10.30 ns to 11.30 ns
    list [near [dict get $found t_centre] 10.80e-9 0.05e-9] \
         [dict get $found offset] [dict get $found errors]
} -result {1 15 0}

test register-2 {the same train one UI later shifts the offset by one} -body {
    set bits [lane::pattern_from $pattern 4 90]
    lassign [nrz $bits 1e-9 0.30e-9 0.1e-9 1.2] times values
    set found [lane::register_bits $times $values 0.6 1e-9 10e-9 60 $pattern 40]
    list [near [dict get $found t_centre] 10.80e-9 0.05e-9] [dict get $found offset]
} -result {1 14}

test register-3 {an eye centred on the sampling start wraps cleanly} -body {
    set bits [lane::pattern_from $pattern 0 90]
    lassign [nrz $bits 1e-9 0.50e-9 0.1e-9 1.2] times values
    set found [lane::register_bits $times $values 0.6 1e-9 10e-9 60 $pattern 40]
    # centre of bit 9 is at 10.00 ns, of bit 10 at 11.00 ns
    set centre [dict get $found t_centre]
    set offset [dict get $found offset]
    expr {([near $centre 10.0e-9 0.05e-9] && $offset == 9) ||
          ([near $centre 11.0e-9 0.05e-9] && $offset == 10)}
} -result 1

test register-4 {an empty waveform fails} -body {
    lane::register_bits {} {} 0.6 1e-9 10e-9 60 $pattern 40
} -returnCodes error -result *  -match glob


# ------------------------------------------------------------------
# Trained codes
# ------------------------------------------------------------------
set codes_dir [file join $here cases codes]

test read_codes-1 {byte codes and trims are read apart} -body {
    set codes [lane::read_codes [file join $codes_dir trained.txt]]
    list [dict get $codes strobe 0] [dict get $codes strobe 1] \
         [dict get $codes vref 0] [dict get $codes vref 1] \
         [dict get $codes swap 0] [dict get $codes swap 1] \
         [dict get $codes trim "0 1 r"] [dict get $codes trim "0 1 f"] \
         [dict get $codes cycles] [dict get $codes requests]
} -result {45 71 17 14 0 1 6 9 3000 4}

test read_codes-2 {a failed training names its flags} -body {
    lane::read_codes [file join $codes_dir failed.txt]
} -returnCodes error -match glob -result {*training failed*out_of_trim_range*}

test read_codes-3 {a missing trim fails} -body {
    lane::read_codes [file join $codes_dir missing_trim.txt]
} -returnCodes error -match glob -result {*no trim for byte 1 wire 8 half f*}

test read_codes-4 {a garbled code fails} -body {
    lane::read_codes [file join $codes_dir garbled_strobe.txt]
} -returnCodes error -match glob -result {*strobe must be a whole number*"7l"*}

test read_codes-5 {a strobe code past 127 fails} -body {
    lane::read_codes [file join $codes_dir strobe_out_of_range.txt]
} -returnCodes error -match glob -result {*from 0 to 127*"128"*}

test read_codes-6 {an unknown record fails} -body {
    lane::read_codes [file join $codes_dir unknown_record.txt]
} -returnCodes error -match glob -result {*unknown record "phase"*}

test read_codes-7 {a missing file fails} -body {
    lane::read_codes [file join $codes_dir no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test code_bits-1 {most significant bit first} -body {
    list [lane::code_bits 6 3] [lane::code_bits 37 6]
} -result {{1 1 0} {1 0 0 1 0 1}}

# ------------------------------------------------------------------
# Eye centre and the sampler's decision
# ------------------------------------------------------------------
test eye-centre-1 {middle of the open run} -body {
    # 100 open phases of 256 from phase 20: phases 20 to 119, middle 69.5
    set opening [dict create width [expr {100 * 833e-12 / 256}] start [expr {20 * 833e-12 / 256}]]
    near [lane::eye_centre 1e-9 $opening 833e-12 256] [expr {1e-9 + 69.5 * 833e-12 / 256}] 1e-18
} -result 1

test eye-centre-2 {a shut eye or a missing start fails} -body {
    list [catch {lane::eye_centre 0 {width 0 start 0} 833e-12 256}] \
         [catch {lane::eye_centre 0 {width 1e-10} 833e-12 256}]
} -result {1 1}

set sampler_log {
half R: code 33, threshold -2.1 mV at code 0, 0.2 mV trimmed
decision_delay_r_rise_ps = 121.5
decision_delay_r_fall_ps = 98.25
decision_delay_f_rise_ps = 130
decision_delay_f_fall_ps = 101.75
decision_delay_ps = 130
}

test decision-delays-1 {each half and edge read apart, in seconds} -body {
    set delays [lane::decision_delays $sampler_log]
    list [near [dict get $delays r rise] 121.5e-12 1e-18] [near [dict get $delays r fall] 98.25e-12 1e-18] \
         [near [dict get $delays f rise] 130e-12 1e-18] [near [dict get $delays f fall] 101.75e-12 1e-18]
} -result {1 1 1 1}

test decision-delays-2 {a missing, failed or repeated line fails} -body {
    list [catch {lane::decision_delays [string map {decision_delay_f_fall_ps other_ps} $sampler_log]} missing] \
         [catch {lane::decision_delays [string map {"= 98.25" "= failed"} $sampler_log]} failed] \
         [catch {lane::decision_delays "$sampler_log\ndecision_delay_r_rise_ps = 1\n"} repeated] \
         $missing
} -result {1 1 1 {lane::decision_delays: no decision delay for f fall}}

# An eye 400 ps wide about 1000 ps, clock 60 ps before its centre,
# decisions 100 ps (one edge) and 170 ps (the other) after the clock:
# 200 + 40 = 240 ps to the opening and 200 - 110 = 90 ps to the
# closing.
test decision-margin-1 {latest decision against the closing edge} -body {
    near [lane::decision_margin 1000e-12 400e-12 940e-12 100e-12 170e-12 833e-12] 90e-12 1e-18
} -result 1

test decision-margin-2 {earliest decision against the opening edge} -body {
    # clock 300 ps early: 200 - 200 = 0 to the opening, 200 + 130 to the closing
    near [lane::decision_margin 1000e-12 400e-12 700e-12 100e-12 170e-12 833e-12] 0.0 1e-18
} -result 1

test decision-margin-3 {phases a UI apart give the same margin} -body {
    near [lane::decision_margin 1000e-12 400e-12 [expr {940e-12 + 2 * 833e-12}] 100e-12 170e-12 833e-12] \
        90e-12 1e-18
} -result 1

test decision-margin-4 {delays in the wrong order, a shut eye or garbage fail} -body {
    list [catch {lane::decision_margin 1000e-12 400e-12 940e-12 170e-12 100e-12 833e-12}] \
         [catch {lane::decision_margin 1000e-12 0 940e-12 100e-12 170e-12 833e-12}] \
         [catch {lane::decision_margin 1000e-12 400e-12 none 100e-12 170e-12 833e-12}]
} -result {1 1 1}

test error-pct-1 {model above and below the transistors} -body {
    list [near [lane::error_pct 110.0 100.0] 10.0 1e-9] [near [lane::error_pct 80.0 100.0] 20.0 1e-9]
} -result {1 1}

test error-pct-2 {a transistor figure of zero or garbage fails} -body {
    list [catch {lane::error_pct 1.0 0.0}] [catch {lane::error_pct x 1.0}]
} -result {1 1}

cleanupTests
