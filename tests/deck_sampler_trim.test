# ------------------------------------------------------------------
# deck_sampler_trim.test  Known-answer tests of the trim transfer deck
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

# The pad reaches the StrongARM at amp_gain * fol_gain = 2, so its
# 6.06 mV step is 3.03 mV at the pad. Odd values keep every threshold
# off the searches' probe grid.
set defaults {
    sa_offset 4.13m  sa_step 6.06m  sa_sign_zero 0  sa_hysteresis 5.1m
    sa_raise_jump 0  sa_raise_jump_at 32  sa_lower_jump 0  sa_lower_jump_at 32
    sa_flip_from -2  sa_flip_to -1  sa_stuck_high 0
    amp_gain 2.5  amp_offset 0  amp_swing 1  amp_level 0.6  amp_load 1meg
    fol_gain 0.8  fol_level 0.6
}

set results [dict create]
proc case_run {name settings} {
    global results defaults leaves
    if {![dict exists $results $name]} {
        set stubs ""
        dict for {key value} [dict merge $defaults $settings] {
            append stubs ".param $key=$value\n"
        }
        append stubs [read_text $leaves]
        dict set results $name [deck::run sampler_trim_$name benches/sampler_trim.sp $stubs \
            -keep {benches/sources.spice spice/splitter.spice}]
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
# Expected answers
# ------------------------------------------------------------------

# Pad-referred threshold of every code in mV, the middle of the band
proc thresholds {settings} {
    global defaults
    set values {}
    dict for {key value} [dict merge $defaults $settings] {
        dict set values $key [number $value]
    }
    dict with values {
        set gain [expr {$amp_gain * $fol_gain}]
        set list {}
        for {set code 0} {$code < 64} {incr code} {
            set sign [expr {$code / 32}]
            set magnitude [expr {$code % 32}]
            set threshold [expr {$sa_offset + $sign * $sa_sign_zero
                + (2 * $sign - 1) * $magnitude * $sa_step}]
            if {$sign && $magnitude >= $sa_raise_jump_at} {
                set threshold [expr {$threshold + $sa_raise_jump}]
            }
            if {!$sign && $magnitude >= $sa_lower_jump_at} {
                set threshold [expr {$threshold - $sa_lower_jump}]
            }
            lappend list [expr {1000.0 * $threshold / $gain}]
        }
    }
    return $list
}

# Figures as the deck defines them: shifts from code 0 of each sign,
# steps between neighbouring magnitudes, reversals against the sign
proc expected {settings} {
    set found [thresholds $settings]
    set largest 0.0
    set largest_code -1
    set reversals 0
    set shifts {}
    for {set code 0} {$code < 64} {incr code} {
        lappend shifts [expr {[lindex $found $code] - [lindex $found [expr {32 * ($code / 32)}]]}]
    }
    set sizes {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code % 32 == 31} {
            continue
        }
        set step [expr {[lindex $shifts [expr {$code + 1}]] - [lindex $shifts $code]}]
        lappend sizes [expr {abs($step)}]
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
            set largest_code $code
        }
        if {(2 * ($code / 32) - 1) * $step <= 0} {
            incr reversals
        }
    }

    # the code of the largest step is checked only where it stands out
    set sizes [lsort -real -decreasing $sizes]
    if {[lindex $sizes 0] - [lindex $sizes 1] < 0.6} {
        set largest_code -1
    }
    dict create \
        trim_step_max_mv  $largest \
        largest_code      $largest_code \
        trim_range_pos_mv [tcl::mathfunc::max {*}$shifts] \
        trim_range_neg_mv [expr {-[tcl::mathfunc::min {*}$shifts]}] \
        trim_reversals    $reversals \
        sign_zero_mv      [expr {[lindex $found 32] - [lindex $found 0]}]
}

# Each threshold is the middle of two brackets of 0.25 mV, so it lies
# within 0.125 mV. A step takes two thresholds and a range up to four,
# through the alignment of the samplers that share magnitude 15.
set tolerances {
    trim_step_max_mv 0.3  trim_range_pos_mv 0.5  trim_range_neg_mv 0.5
    trim_reversals 0  sign_zero_mv 0.3
}

proc mismatches {result settings} {
    global tolerances defaults
    set want [expected $settings]
    set problems {}
    dict for {name tolerance} $tolerances {
        set found [deck::figure $result $name]
        if {abs($found - [dict get $want $name]) > $tolerance} {
            lappend problems "$name $found, expected [dict get $want $name]"
        }
    }

    # pad-to-amplifier gain and the code of the largest step
    set values [dict merge $defaults $settings]
    set amp_gain [number [dict get $values amp_gain]]
    if {abs([deck::figure $result pad_to_amp_gain] - $amp_gain) > 1e-3 * $amp_gain} {
        lappend problems "pad_to_amp_gain [deck::figure $result pad_to_amp_gain], expected $amp_gain"
    }
    set largest_code -1
    set largest 0.0
    foreach {match code step} [regexp -all -inline -line {^code (\d+): \S+ mV, step (\S+) mV} [dict get $result log]] {
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
            set largest_code $code
        }
    }
    if {[dict get $want largest_code] >= 0 && $largest_code != [dict get $want largest_code]} {
        lappend problems "largest step at code $largest_code, expected [dict get $want largest_code]"
    }

    # hysteresis band, from the lowest and highest band of any code
    set hysteresis [expr {1000.0 * [number [dict get $values sa_hysteresis]]
        / ($amp_gain * [number [dict get $values fol_gain]])}]
    if {![regexp -line {^hysteresis band (\S+) to (\S+) mV} [dict get $result log] -> least most]} {
        lappend problems "no hysteresis band line"
    } elseif {abs($least - $hysteresis) > 0.3 || abs($most - $hysteresis) > 0.3} {
        lappend problems "hysteresis band $least to $most mV, expected $hysteresis"
    }
    return $problems
}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test sampler_trim-1 {uniform trim, with an offset between the signs at code 0} -body {
    set settings {sa_sign_zero 3.1m}
    mismatches [case_run uniform $settings] $settings
} -result {}

test sampler_trim-2 {largest step on the raising sign, into magnitude 20} -body {
    set settings {sa_raise_jump 2.4m sa_raise_jump_at 20}
    mismatches [case_run raise_step $settings] $settings
} -result {}

test sampler_trim-3 {largest step on the lowering sign, and one reversed step} -body {
    set settings {
        sa_lower_jump 2.4m sa_lower_jump_at 7
        sa_raise_jump -8.26m sa_raise_jump_at 12
    }
    mismatches [case_run lower_step_reversal $settings] $settings
} -result {}

# ------------------------------------------------------------------
# Missing or stuck inputs
# ------------------------------------------------------------------

test sampler_trim-4 {decisions stuck at 1 print no trim figure} -body {
    set result [case_run stuck {sa_stuck_high 1}]
    set printed {}
    foreach name {trim_step_max_mv trim_range_pos_mv trim_range_neg_mv trim_reversals} {
        lappend printed [dict exists [dict get $result figures] $name]
    }
    list [deck::failed $result] $printed
} -result {1 {0 0 0 0}}

# Probes beyond the pad sweep are counted and fall back to the sweep's
# middle, and the run goes on without an ngspice error.
test sampler_trim-5 {probes beyond the pad sweep raise no ngspice error} -body {
    set result [case_run stuck {sa_stuck_high 1}]
    regexp -line {^Error:} [dict get $result log]
} -result 0

test sampler_trim-6 {an amplifier without gain stops the deck} -body {
    set result [case_run low_gain {amp_gain 0.3}]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] trim_step_max_mv]
} -result {1 0}

cleanupTests
