# ------------------------------------------------------------------
# deck_frontend.test  Known-answer tests of the front-end deck
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

# ------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------

set leaves [file join $here cases decks sampler leaves.spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The pad reaches the samplers at amp_gain * fol_gain = 4.8 and clips
# at 0.32 V there, 67 mV from the reference at the pad, which every
# PRBS sample passes. Trim thresholds stay inside that linear range.
set defaults {
    sa_offset 5.3m  sa_step 8.1m  sa_sign_zero 0  sa_hysteresis 0
    sa_raise_jump 0  sa_raise_jump_at 32  sa_lower_jump 0  sa_lower_jump_at 32
    sa_flip_from -2  sa_flip_to -1  sa_stuck_high 0
    amp_gain 6  amp_offset 0  amp_swing 0.4  amp_level 0.7  amp_load 4.8k
    fol_gain 0.8  fol_level 0.55
}

set vdd 1.2
set results [dict create]
proc case_run {name settings} {
    global results defaults leaves vdd
    if {![dict exists $results $name]} {
        set stubs ""
        dict for {key value} [dict merge $defaults $settings] {
            append stubs ".param $key=$value\n"
        }
        append stubs [read_text $leaves]
        dict set results $name [deck::run frontend_$name benches/frontend.sp $stubs \
            -keep {spice/splitter.spice} -vdd $vdd]
    }
    dict get $results $name
}

# SPICE value with a scale suffix as a number
proc number {text} {
    set scale {T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    foreach {suffix factor} $scale {
        if {[regexp "^(\[-+0-9.eE\]+)$suffix\$" $text -> mantissa]} {
            return [expr {$mantissa * $factor}]
        }
    }
    expr {double($text)}
}

# ------------------------------------------------------------------
# The deck's PRBS timing
# ------------------------------------------------------------------

set deck_text [read_text [file join $here .. benches frontend.sp]]
proc deck_value {pattern} {
    global deck_text
    if {![regexp -line $pattern $deck_text -> value]} {
        error "frontend.sp: no line matches $pattern"
    }
    return $value
}
set clock_delay [number [deck_value {^vclk\s+\S+\s+0\s+pulse\(\S+\s+\S+\s+(\S+)}]]
set ui          [number [deck_value {^let ui = (\S+)}]]
set samples     [deck_value {^while n lt (\d+)}]
set settle      [deck_value {^\s*if k ge (\d+)}]
set stop        [number [deck_value {^tran 20p (\S+)}]]
set sent        [deck_value {^compose sent values ([01 ]+)$}]

# Sample n reads bit n, because the stand-ins bring the first data edge
# to the samplers inside the UI before the first clock edge (checked in
# every known-answer case). A bit is compared once the channel has
# settled and while its latch is read inside the run.
set compared {}
for {set n 0} {$n < $samples} {incr n} {
    if {$n >= $settle && $clock_delay + ($n + 0.6) * $ui < $stop} {
        lappend compared $n
    }
}

# ------------------------------------------------------------------
# Expected answers
# ------------------------------------------------------------------

# Pad-referred threshold in mV of a code, through the splitter's gain
proc threshold {values code} {
    dict with values {
        set sign [expr {$code / 32}]
        set magnitude [expr {$code % 32}]
        set value [expr {$sa_offset + $sign * $sa_sign_zero
            + (2 * $sign - 1) * $magnitude * $sa_step}]
        if {$sign && $magnitude >= $sa_raise_jump_at} {
            set value [expr {$value + $sa_raise_jump}]
        }
        if {!$sign && $magnitude >= $sa_lower_jump_at} {
            set value [expr {$value - $sa_lower_jump}]
        }
        return [expr {1000.0 * $value / ($amp_gain * $fol_gain)}]
    }
}

# Trim figures from the deck's six magnitudes on each sign: the largest
# single-unit step and the smaller of the two ranges
proc expected {settings errors} {
    global defaults compared vdd
    set values {}
    dict for {key value} [dict merge $defaults $settings] {
        dict set values $key [number $value]
    }
    set largest 0.0
    set ranges {}
    set reversals 0
    foreach sign {0 1} {
        foreach {from to} {0 1 15 16 30 31} {
            set step [expr {[threshold $values [expr {32 * $sign + $to}]]
                - [threshold $values [expr {32 * $sign + $from}]]}]
            set largest [expr {max($largest, abs($step))}]
        }
        set magnitudes {0 1 15 16 30 31}
        for {set i 1} {$i < [llength $magnitudes]} {incr i} {
            set step [expr {[threshold $values [expr {32 * $sign + [lindex $magnitudes $i]}]]
                - [threshold $values [expr {32 * $sign + [lindex $magnitudes $i-1]}]]}]
            if {(2 * $sign - 1) * $step <= 0} {
                incr reversals
            }
        }
        lappend ranges [expr {abs([threshold $values [expr {32 * $sign + 31}]]
            - [threshold $values [expr {32 * $sign}]])}]
    }
    dict with values {
        dict create \
            errors        $errors \
            bits          [llength $compared] \
            swing_mv      [expr {2000.0 * $fol_gain * $amp_swing}] \
            cm_v          $fol_level \
            gain          [expr {$amp_gain * $fol_gain}] \
            trim_step_mv  $largest \
            trim_range_mv [tcl::mathfunc::min {*}$ranges] \
            trim_reversals $reversals \
            power_uw      [expr {1e6 * $vdd * $vdd / $amp_load}]
    }
}

# The offset bisection closes on 0.29 mV, so a threshold lies within
# 0.15 mV and a step or range within 0.3 mV.
set tolerances {
    errors 0  bits 0  swing_mv 0.01  cm_v 1e-4  gain 1e-3
    trim_step_mv 0.3  trim_range_mv 0.3  trim_reversals 0  power_uw 0.01
}

proc mismatches {result settings errors} {
    global tolerances ui
    set want [expected $settings $errors]
    set problems {}
    set lead [expr {[deck::figure $result tclk] - [deck::figure $result tpath]}]
    if {$lead <= 0 || $lead >= $ui} {
        lappend problems "first clock edge [expr {1e12 * $lead}] ps after the data edge"
    }
    dict for {name tolerance} $tolerances {
        set found [deck::figure $result $name]
        if {abs($found - [dict get $want $name]) > $tolerance} {
            lappend problems "$name $found, expected [dict get $want $name]"
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# Known answers, the larger step and the smaller range on each sign
# ------------------------------------------------------------------

test frontend-1 {error-free capture, larger step and range on the raising sign} -body {
    set settings {sa_raise_jump 5.2m sa_raise_jump_at 16}
    mismatches [case_run clean $settings] $settings 0
} -result {}

# Decisions between the middles of the UIs before sample 31 and after
# sample 37 are inverted on both halves.
test frontend-2 {seven flipped bits counted, larger step and range on the lowering sign} -body {
    set first 31
    set last 37
    set settings [list \
        sa_lower_jump 3.9m sa_lower_jump_at 1 \
        sa_flip_from [expr {$clock_delay + ($first - 0.5) * $ui}] \
        sa_flip_to   [expr {$clock_delay + ($last + 0.5) * $ui}]]
    mismatches [case_run flipped $settings] $settings [expr {$last - $first + 1}]
} -result {}

# A threshold that falls back by 20 mV at the sampler from magnitude 16
# on, as swapped bank wires would give, reverses the step from 15 to 16
# on that sign only.
test frontend-6 {a reversed step on the raising sign is counted, not hidden} -body {
    set settings {sa_raise_jump -20m sa_raise_jump_at 16}
    set result [case_run raise_reversed $settings]
    list [deck::figure $result trim_reversals] [mismatches $result $settings 0]
} -result {1 {}}

test frontend-7 {reversed steps on both signs add up} -body {
    set settings {sa_raise_jump -20m sa_raise_jump_at 16 sa_lower_jump -20m sa_lower_jump_at 16}
    set result [case_run both_reversed $settings]
    list [deck::figure $result trim_reversals] [mismatches $result $settings 0]
} -result {2 {}}

# ------------------------------------------------------------------
# Missing or stuck inputs
# ------------------------------------------------------------------

# An amplifier offset beyond the pad swing holds the samplers' inputs
# on one side.
test frontend-3 {no data edge at the samplers stops the deck} -body {
    set result [case_run no_edge {amp_offset 1}]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] errors]
} -result {1 0}

test frontend-4 {decisions stuck at 1 count every compared 0 as an error} -body {
    set zeros 0
    foreach n $compared {
        incr zeros [expr {[lindex $sent $n] == 0}]
    }
    expr {[deck::figure [case_run stuck {sa_stuck_high 1}] errors] - $zeros}
} -result 0

# Every offset bisection then ends at its lower bracket end, and the
# deck stops on the clipped codes.
test frontend-5 {decisions stuck at 1 print no trim figure} -body {
    set result [case_run stuck {sa_stuck_high 1}]
    list [deck::failed $result] \
        [dict exists [dict get $result figures] trim_step_mv] \
        [dict exists [dict get $result figures] trim_range_mv]
} -result {1 0 0}

cleanupTests
