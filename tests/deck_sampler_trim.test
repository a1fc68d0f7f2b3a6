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

set leaves  [file join $here cases decks sampler leaves.spice]
set capture [file join $here cases decks sampler_trim capture.spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The pad reaches each StrongARM at amp_gain * fol_gain = 2, so its
# 6.06 mV step is 3.03 mV at the pad. Odd values keep every threshold
# off the searches' probe grid. The sa_ values without a half are the
# leaf's defaults; each sampler of the capture stand-in takes its own
# offset, step and jumps.
set defaults {
    sa_offset 4.13m  sa_step 6.06m  sa_sign_zero 0  sa_hysteresis 5.1m
    sa_raise_jump 0  sa_raise_jump_at 32  sa_lower_jump 0  sa_lower_jump_at 32
    sa_flip_from -2  sa_flip_to -1  sa_stuck_high 0  sa_stopped_f 0  sa_pad_load 1T
    sa_offset_r 4.13m  sa_step_r 6.06m  sa_raise_jump_r 0  sa_lower_jump_r 0
    sa_offset_f 4.13m  sa_step_f 6.06m  sa_raise_jump_f 0  sa_lower_jump_f 0
    amp_gain 2.5  amp_offset 0  amp_swing 1  amp_level 0.6  amp_load 1meg
    fol_gain 0.8  fol_level 0.6
}

set results [dict create]
proc case_run {name settings args} {
    global results defaults leaves capture
    if {![dict exists $results $name]} {
        set stubs ""
        dict for {key value} [dict merge $defaults $settings] {
            append stubs ".param $key=$value\n"
        }
        append stubs [read_text $leaves]
        append stubs [read_text $capture]
        dict set results $name [deck::run sampler_trim_$name benches/sampler_trim.sp $stubs \
            -keep {benches/sources.spice benches/ref_codes.spice spice/splitter.spice spice/ff_ms.spice spice/ff_msm.spice} \
            {*}$args]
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

# Pad-referred threshold of every code of one half (r or f) in mV, the
# middle of the band
proc thresholds {settings half} {
    global defaults
    set values {}
    dict for {key value} [dict merge $defaults $settings] {
        dict set values $key [number $value]
    }
    foreach name {offset step raise_jump lower_jump} {
        dict set values sa_$name [dict get $values sa_${name}_$half]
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

# Figures of one half as the deck defines them: shifts from code 0 of
# each sign, steps between neighbouring magnitudes, reversals against
# the sign
proc expected_half {settings half} {
    set found [thresholds $settings $half]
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
        step $largest largest_code $largest_code \
        up [tcl::mathfunc::max {*}$shifts] \
        down [expr {-[tcl::mathfunc::min {*}$shifts]}] \
        reversals $reversals \
        sign_zero [expr {[lindex $found 32] - [lindex $found 0]}]
}

# Both halves and the worse-half figures
proc expected {settings} {
    set r [expected_half $settings r]
    set f [expected_half $settings f]
    dict create \
        trim_step_r_mv      [dict get $r step] \
        trim_step_f_mv      [dict get $f step] \
        trim_range_pos_r_mv [dict get $r up] \
        trim_range_pos_f_mv [dict get $f up] \
        trim_range_neg_r_mv [dict get $r down] \
        trim_range_neg_f_mv [dict get $f down] \
        trim_reversals_r    [dict get $r reversals] \
        trim_reversals_f    [dict get $f reversals] \
        trim_step_max_mv    [expr {max([dict get $r step], [dict get $f step])}] \
        trim_range_pos_mv   [expr {min([dict get $r up], [dict get $f up])}] \
        trim_range_neg_mv   [expr {min([dict get $r down], [dict get $f down])}] \
        trim_reversals      [expr {[dict get $r reversals] + [dict get $f reversals]}] \
        largest_code_0      [dict get $r largest_code] \
        largest_code_1      [dict get $f largest_code] \
        sign_zero_0         [dict get $r sign_zero] \
        sign_zero_1         [dict get $f sign_zero]
}

# Each threshold is the middle of two brackets of 0.25 mV, so it lies
# within 0.125 mV, and every figure takes two thresholds.
set tolerances {
    trim_step_r_mv 0.3  trim_step_f_mv 0.3
    trim_range_pos_r_mv 0.3  trim_range_pos_f_mv 0.3
    trim_range_neg_r_mv 0.3  trim_range_neg_f_mv 0.3
    trim_reversals_r 0  trim_reversals_f 0
    trim_step_max_mv 0.3  trim_range_pos_mv 0.3  trim_range_neg_mv 0.3
    trim_reversals 0
}

proc mismatches {result settings} {
    global tolerances defaults
    set want [expected $settings]
    set log [dict get $result log]
    set problems {}
    dict for {name tolerance} $tolerances {
        set found [deck::figure $result $name]
        if {abs($found - [dict get $want $name]) > $tolerance} {
            lappend problems "$name $found, expected [dict get $want $name]"
        }
    }

    # offset between the signs at code 0, each half
    foreach half {0 1} {
        if {![regexp -line "^half $half: sign_zero_mv = (\\S+)" $log -> found]} {
            lappend problems "no sign_zero_mv of half $half"
        } elseif {abs($found - [dict get $want sign_zero_$half]) > 0.3} {
            lappend problems "sign_zero_mv of half $half $found, expected [dict get $want sign_zero_$half]"
        }
    }

    set values [dict merge $defaults $settings]
    set amp_gain [number [dict get $values amp_gain]]

    # code of the largest step, each half
    foreach half {0 1} {
        set largest_code -1
        set largest 0.0
        foreach {match code step} [regexp -all -inline -line "^half $half code (\\d+): \\S+ mV, step (\\S+) mV" $log] {
            if {abs($step) > $largest} {
                set largest [expr {abs($step)}]
                set largest_code $code
            }
        }
        set want_code [dict get $want largest_code_$half]
        if {$want_code >= 0 && $largest_code != $want_code} {
            lappend problems "half $half: largest step at code $largest_code, expected $want_code"
        }
    }

    # hysteresis band, from the lowest and highest band of any code
    set hysteresis [expr {1000.0 * [number [dict get $values sa_hysteresis]]
        / ($amp_gain * [number [dict get $values fol_gain]])}]
    if {![regexp -line {^hysteresis band (\S+) to (\S+) mV} $log -> least most]} {
        lappend problems "no hysteresis band line"
    } elseif {abs($least - $hysteresis) > 0.3 || abs($most - $hysteresis) > 0.3} {
        lappend problems "hysteresis band $least to $most mV, expected $hysteresis"
    }
    return $problems
}

# Expected answers that the cases below rely on
test sampler_trim-0 {the cases pick the worse half from either side} -body {
    set picks {}
    foreach settings {
        {sa_raise_jump_r 2.4m sa_raise_jump_at 20}
        {sa_raise_jump_f 2.4m sa_raise_jump_at 20 sa_lower_jump_f 1.2m sa_lower_jump_at 25}
        {sa_lower_jump_r 2.4m sa_lower_jump_at 7 sa_raise_jump_f -8.26m sa_raise_jump_at 12}
    } {
        set want [expected $settings]
        lappend picks [list \
            [expr {[dict get $want trim_step_r_mv] > [dict get $want trim_step_f_mv]}] \
            [expr {[dict get $want trim_range_pos_r_mv] < [dict get $want trim_range_pos_f_mv]}] \
            [expr {[dict get $want trim_range_neg_r_mv] < [dict get $want trim_range_neg_f_mv]}]]
    }
    set picks
} -result {{1 0 0} {0 1 1} {1 0 0}}

# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

test sampler_trim-1 {uniform trim, with an offset between the signs at code 0} -body {
    set settings {sa_sign_zero 3.1m}
    mismatches [case_run uniform $settings] $settings
} -result {}

test sampler_trim-2 {largest step on sampler R's raising sign, into magnitude 20} -body {
    set settings {sa_raise_jump_r 2.4m sa_raise_jump_at 20}
    mismatches [case_run raise_step_r $settings] $settings
} -result {}

test sampler_trim-3 {largest step on sampler F's raising sign, R's ranges the smaller} -body {
    set settings {sa_raise_jump_f 2.4m sa_raise_jump_at 20 sa_lower_jump_f 1.2m sa_lower_jump_at 25}
    mismatches [case_run raise_step_f $settings] $settings
} -result {}

test sampler_trim-4 {largest step on R's lowering sign, and one reversed step on F} -body {
    set settings {
        sa_lower_jump_r 2.4m sa_lower_jump_at 7
        sa_raise_jump_f -8.26m sa_raise_jump_at 12
    }
    mismatches [case_run lower_step_reversal $settings] $settings
} -result {}

# F's threshold 4.4 mV below R's at the pad and its step a tenth
# smaller, so the pad levels aimed at R tell little about F
test sampler_trim-5 {halves with different offsets and steps} -body {
    set settings {sa_offset_f -4.67m sa_step_f 5.47m}
    mismatches [case_run halves_apart $settings] $settings
} -result {}

# ------------------------------------------------------------------
# Missing or stuck inputs
# ------------------------------------------------------------------

test sampler_trim-6 {decisions stuck at 1 print no trim figure} -body {
    set result [case_run stuck {sa_stuck_high 1}]
    set printed {}
    foreach name {trim_step_max_mv trim_range_pos_mv trim_range_neg_mv trim_reversals} {
        lappend printed [dict exists [dict get $result figures] $name]
    }
    list [deck::failed $result] $printed
} -result {1 {0 0 0 0}}

# Probes beyond the search range are counted and held at its edge, and
# the run goes on without an ngspice error.
test sampler_trim-7 {probes beyond the search range raise no ngspice error} -body {
    set result [case_run stuck {sa_stuck_high 1}]
    list [regexp -line {^Error:} [dict get $result log]] \
        [regexp -line {^\d+ probes beyond the pad's search range} [dict get $result log]]
} -result {0 1}

# The top codes then lie beyond the pad's search range.
test sampler_trim-8 {an amplifier without gain prints no trim figure} -body {
    set result [case_run low_gain {amp_gain 0.3}]
    set printed {}
    foreach name {trim_step_max_mv trim_range_pos_mv trim_range_neg_mv trim_reversals} {
        lappend printed [dict exists [dict get $result figures] $name]
    }
    list [deck::failed $result] $printed
} -result {1 {0 0 0 0}}

test sampler_trim-9 {sampler F without its clock prints no trim figure} -body {
    set result [case_run stopped_f {sa_stopped_f 1}]
    set printed {}
    foreach name {trim_step_max_mv trim_range_pos_mv trim_range_neg_mv trim_reversals} {
        lappend printed [dict exists [dict get $result figures] $name]
    }
    list [deck::failed $result] $printed [regexp -line {^Error} [dict get $result log]]
} -result {1 {0 0 0 0} 0}

# A pad held down by 20 ohm reaches a fifth of its source's swing.
test sampler_trim-10 {a pad that does not follow its source stops the deck} -body {
    set result [case_run pad_loaded {sa_pad_load 20}]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] trim_step_max_mv] \
        [regexp -line {^pad does not follow its source} [dict get $result log]]
} -result {1 0 1}

# The ladder sits at the code that the logic trains at the corner of the
# deck's supply and temperature (benches/ref_codes.spice), which differs
# between typ and slow_cold. The stand-ins' thresholds are taken against vref, so the
# figures stay those of a uniform trim.
# trained code of a corner as the committed file gives it
proc committed_code {supply temp} {
    set handle [open [file join $::deck::root benches ref_codes.spice]]
    set text [read $handle]
    close $handle
    foreach {- index value} [regexp -all -inline -line {^\.csparam\s+ref_supply_(\d+)\s*=\s*(\S+)} $text] {
        if {$value == $supply && [regexp -line "^\\.csparam\\s+ref_temp_${index}\\s*=\\s*(\\S+)" $text -> found]
                && $found == $temp && [regexp -line "^\\.csparam\\s+ref_code_${index}\\s*=\\s*(\\S+)" $text -> code]} {
            return $code
        }
    }
    error "no trained code for $supply V and $temp C in ref_codes.spice"
}

test sampler_trim-11 {the deck takes the trained reference code of its corner} -body {
    set settings {sa_sign_zero 3.1m}
    set typ [case_run uniform $settings]
    set cold [case_run slow_cold_code $settings -vdd 1.14 -temp -40]
    list [deck::figure $typ ref_code] [deck::figure $cold ref_code] [mismatches $cold $settings]
} -result [list [committed_code 1.20 25] [committed_code 1.14 -40] {}]

test sampler_trim-12 {a corner without a trained reference code stops the deck} -body {
    set result [case_run no_code {} -vdd 1.30 -temp 25]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] trim_step_max_mv] \
        [regexp -line {^no trained reference code} [dict get $result log]]
} -result {1 0 1}

cleanupTests
