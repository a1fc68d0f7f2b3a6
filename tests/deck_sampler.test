# ------------------------------------------------------------------
# deck_sampler.test  Known-answer tests of the sampler and decision decks
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

# ------------------------------------------------------------------
# Stand-ins
# ------------------------------------------------------------------

set stand_ins [file join $here cases decks sampler]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Stand-in parameters, each case overriding some
set defaults {
    sa_offset 0  sa_step 1m  sa_sign_zero 0  sa_hysteresis 0
    sa_raise_jump 0  sa_raise_jump_at 32  sa_lower_jump 0  sa_lower_jump_at 32
    sa_flip_from -2  sa_flip_to -1  sa_stuck_high 0
    amp_gain 1  amp_offset 0  amp_swing 1  amp_level 0.6  amp_load 1meg
    fol_gain 1  fol_level 0.6
    cap_stuck_r 0  cap_stopped_f 0  cap_dead_r 0
    cap_lag_rise_r 1p  cap_lag_fall_r 1p  cap_lag_rise_f 1p  cap_lag_fall_f 1p
}

# Each case runs once, on first use
set results [dict create]
proc case_run {name settings} {
    case_deck $name $settings benches/sampler.sp
}

proc case_deck {name settings deck args} {
    global results defaults stand_ins
    if {![dict exists $results $name]} {
        set stubs ""
        dict for {key value} [dict merge $defaults $settings] {
            append stubs ".param $key=$value\n"
        }
        append stubs [read_text [file join $stand_ins leaves.spice]]
        append stubs [read_text [file join $stand_ins capture.spice]]
        dict set results $name [deck::run [file rootname [file tail $deck]]_$name $deck $stubs \
            -keep {benches/sources.spice benches/ref_codes.spice} {*}$args]
    }
    dict get $results $name
}

# ------------------------------------------------------------------
# Expected answers
# ------------------------------------------------------------------

# Code and residual of a trim search on a sampler whose threshold is
# offset + (2s - 1) * m * step. The first vote gives the sign that moves
# the threshold towards zero, and the search ends on the largest
# magnitude that leaves the threshold on its first side.
proc trim_search {offset step} {
    set sign [expr {$offset < 0}]
    for {set magnitude 31} {$magnitude >= 0} {incr magnitude -1} {
        set threshold [expr {$offset + (2 * $sign - 1) * $magnitude * $step}]
        if {($sign && $threshold < 0) || (!$sign && $threshold >= 0)} {
            break
        }
    }
    list [expr {32 * $sign + $magnitude}] $threshold
}

# Mismatches between a run and its expected figures, empty when all hold.
# The pad searches close on a bracket of 0.4 mV and report its middle.
set tolerance 0.25
proc mismatches {result settings} {
    global tolerance
    set problems {}
    set untrimmed {}
    set trimmed {}
    foreach half {R F} suffix {r f} {
        set offset [dict get $settings cap_offset_$suffix]
        lassign [trim_search $offset [dict get $settings cap_step_$suffix]] code residual
        set line_pattern "half $half: code (\\S+), threshold (\\S+) mV at code 0, (\\S+) mV trimmed"
        if {![regexp -line $line_pattern [dict get $result log] -> found_code found_untrimmed found_trimmed]} {
            lappend problems "no result line for half $half"
            continue
        }
        if {$found_code != $code} {
            lappend problems "half $half code $found_code, expected $code"
        }
        foreach found [list $found_untrimmed $found_trimmed] expected [list $offset $residual] {
            set expected_mv [expr {1000.0 * $expected}]
            if {abs($found - $expected_mv) > $tolerance} {
                lappend problems "half $half threshold $found mV, expected $expected_mv"
            }
        }
        lappend untrimmed [expr {1000.0 * abs($offset)}]
        lappend trimmed [expr {1000.0 * abs($residual)}]
    }
    foreach name {offset_untrimmed_mv offset_trimmed_mv} values [list $untrimmed $trimmed] {
        set expected [tcl::mathfunc::max {*}$values]
        set found [deck::figure $result $name]
        if {abs($found - $expected) > $tolerance} {
            lappend problems "$name $found, expected $expected"
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# Known answers, the worse half on each side
# ------------------------------------------------------------------

# R trims to code 2 and +2.25 mV, F to code 35 and -0.90 mV
set worse_untrimmed_f {
    cap_offset_r  7.31e-3  cap_step_r 2.53e-3
    cap_offset_f -11.13e-3 cap_step_f 3.41e-3
}
test sampler-1 {untrimmed worse on F, trimmed worse on R} -body {
    mismatches [case_run worse_untrimmed_f $worse_untrimmed_f] $worse_untrimmed_f
} -result {}

# R trims to code 36 and -0.85 mV, F to code 3 and +2.06 mV
set worse_untrimmed_r {
    cap_offset_r -12.57e-3 cap_step_r 2.93e-3
    cap_offset_f  8.69e-3  cap_step_f 2.21e-3
}
test sampler-2 {untrimmed worse on R, trimmed worse on F, signs swapped} -body {
    mismatches [case_run worse_untrimmed_r $worse_untrimmed_r] $worse_untrimmed_r
} -result {}

# ------------------------------------------------------------------
# Missing or stuck inputs
# ------------------------------------------------------------------

test sampler-3 {a decision stuck at 1 prints no offset} -body {
    set result [case_run stuck_r [dict merge $worse_untrimmed_f {cap_stuck_r 1}]]
    list [deck::failed $result] \
        [dict exists [dict get $result figures] offset_trimmed_mv] \
        [dict exists [dict get $result figures] offset_untrimmed_mv]
} -result {1 0 0}

test sampler-4 {a stopped F clock stops the deck} -body {
    set result [case_run stopped_f [dict merge $worse_untrimmed_f {cap_stopped_f 1}]]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] offset_trimmed_mv] \
        [dict exists [dict get $result figures] offset_untrimmed_mv]
} -result {1 0 0}

# ------------------------------------------------------------------
# Decision delay
# ------------------------------------------------------------------

# The decision bench runs the same stand-ins at trim code 0.
proc decision_run {name settings args} {
    case_deck $name $settings benches/decision.sp {*}$args
}

# The stand-in decides on its input at the end of a window that closes
# when its clock, through 10 kohm and 5 fF, crosses mid-supply, 34.7 ps
# after the clock. Its comparison reaches the decision through a lag of
# lag times ln 2, so the data may cross that much earlier. Offsets of
# 0.1 mV move a crossing by 0.05 ps at the pad's 2 mV/ps. The lag is
# integrated by the simulator to within about 3 ps.
set window_ps 34.66
proc expected_delay {lag_ps} {
    global window_ps
    expr {$window_ps - $lag_ps * log(2)}
}

proc delay_mismatches {result lags} {
    set problems {}
    set worst -Inf
    foreach {name lag} $lags {
        set expected [expected_delay $lag]
        set worst [expr {max($worst, $expected)}]
        set found [deck::figure $result decision_delay_${name}_ps]
        if {abs($found - $expected) > 3.0} {
            lappend problems "$name [format %.2f $found] ps, expected [format %.2f $expected]"
        }
    }
    set found [deck::figure $result decision_delay_ps]
    if {abs($found - $worst) > 3.0} {
        lappend problems "worst [format %.2f $found] ps, expected [format %.2f $worst]"
    }
    return $problems
}

set small_residuals {
    cap_offset_r  0.1e-3 cap_step_r 2.5e-3
    cap_offset_f -0.1e-3 cap_step_f 2.5e-3
}

# Lags are negative delays here: each lag sets how much earlier than
# the window's end the data must cross.
set r_rise_latest {r_rise 5  r_fall 30 f_rise 20 f_fall 40}
test sampler-5 {decision delay of each sampler and edge, the latest on R rising} -body {
    set lags [dict create cap_lag_rise_r 5p cap_lag_fall_r 30p cap_lag_rise_f 20p cap_lag_fall_f 40p]
    delay_mismatches [decision_run r_rise_latest [dict merge $small_residuals $lags]] $r_rise_latest
} -result {}

set f_fall_latest {r_rise 30 r_fall 20 f_rise 40 f_fall 5}
test sampler-6 {decision delay, the latest on F falling, lags swapped} -body {
    set lags [dict create cap_lag_rise_r 30p cap_lag_fall_r 20p cap_lag_rise_f 40p cap_lag_fall_f 5p]
    delay_mismatches [decision_run f_fall_latest [dict merge $small_residuals $lags]] $f_fall_latest
} -result {}

test sampler-7 {a decision stuck at 1 never flips and prints no delay} -body {
    set result [decision_run stuck_decision [dict merge $small_residuals {cap_stuck_r 1}]]
    list [deck::failed $result] [dict exists [dict get $result figures] decision_delay_ps] \
        [regexp {did not flip} [dict get $result log]]
} -result {1 0 1}

test sampler-8 {no data crossing at R's input stops the deck} -body {
    set result [decision_run dead_r [dict merge $small_residuals {cap_dead_r 1}]]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] decision_delay_ps] \
        [regexp {no data crossing for trial} [dict get $result log]]
} -result {1 0 1}

test sampler-9 {a stopped F clock stops the decision deck} -body {
    set result [decision_run stopped_f_decision [dict merge $small_residuals {cap_stopped_f 1}]]
    list [deck::failed $result] [dict exists [dict get $result figures] decision_delay_ps]
} -result {1 0}

# The decision deck sets the ladder at the code that the logic trains at
# the corner of its supply and temperature (benches/ref_codes.spice),
# which differs between typ and slow_cold. The stand-ins compare against vref, so the
# delays stay those of sampler-5.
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

test sampler-10 {the decision deck takes the trained reference code of its corner} -body {
    set lags [dict create cap_lag_rise_r 5p cap_lag_fall_r 30p cap_lag_rise_f 20p cap_lag_fall_f 40p]
    set settings [dict merge $small_residuals $lags]
    set typ [decision_run r_rise_latest $settings]
    set cold [decision_run slow_cold_code $settings -vdd 1.14 -temp -40]
    list [deck::figure $typ ref_code] [deck::figure $cold ref_code] \
        [delay_mismatches $cold [dict create r_rise 5 r_fall 30 f_rise 20 f_fall 40]]
} -result [list [committed_code 1.20 25] [committed_code 1.14 -40] {}]

test sampler-11 {a corner without a trained reference code stops the decision deck} -body {
    set result [decision_run no_code $small_residuals -vdd 1.30 -temp 25]
    list [expr {[dict get $result status] != 0}] \
        [dict exists [dict get $result figures] decision_delay_ps] \
        [regexp -line {^no trained reference code} [dict get $result log]]
} -result {1 0 1}

cleanupTests
