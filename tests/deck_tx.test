# ------------------------------------------------------------------
# deck_tx.test  Known answers of the transmitter bench's measures
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]
source [file join $here .. lib measure.tcl]

set deck      benches/tx.sp
set stand_ins [file join $here cases decks tx]
set vdd       1.2

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc near {expected actual tolerance} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= $tolerance}
}

# clock period and first edge, as the deck sets them
proc deck_param {name} {
    global deck
    set text [read_text [file join $deck::root $deck]]
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$deck: no .param $name"
    }
    string map {n e-9} $value
}
set period [deck_param period]
set t0     [deck_param t0]
set ui     [expr {$period / 2}]

set compared_first 16
set compared_bits  128

# The default flip windows lie past the end of the run.
set defaults {
    kit_gn         5e-3
    kit_gp         5e-3
    kit_vth        0.6
    kit_slope      0.03
    tx_delay       0
    tx_edge        60e-12
    tx_current     2.5e-3
    tx_swing       1
    tx_flip_first  200
    tx_flip_count  1
    tx_flip2_first 210
    tx_flip2_count 1
    stb_edge       40e-12
    stb_swing      1
    stb_rise_p     3e-12
    stb_fall_p     -5e-12
    stb_rise_n     11e-12
    stb_fall_n     6e-12
    drv_r_up       40
    drv_r_down     28
}

proc run_tx {name values {edit {}}} {
    global deck stand_ins defaults
    set text ""
    foreach file [list [file join $stand_ins .. kit_devices.spice] \
                       [file join $stand_ins transmitter.spice] \
                       [file join $stand_ins far_end.spice]] {
        append text [read_text $file] \n
    }
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    set params ".param"
    dict for {key value} [dict merge $defaults $values] {
        append params " $key=$value"
    }
    deck::run tx_$name $deck "$params\n$text" -vdd $::vdd
}

# Stream bit n is inverted inside either flip window
proc inverted {values n} {
    expr {($n >= [dict get $values tx_flip_first]
           && $n < [dict get $values tx_flip_first] + [dict get $values tx_flip_count])
          || ($n >= [dict get $values tx_flip2_first]
              && $n < [dict get $values tx_flip2_first] + [dict get $values tx_flip2_count])}
}

proc expected_errors {values} {
    global defaults compared_first compared_bits
    set values [dict merge $defaults $values]
    set count 0
    for {set n $compared_first} {$n < $compared_first + $compared_bits} {incr n} {
        incr count [inverted $values $n]
    }
    return $count
}

# Half-supply crossing of the pad edge that starts bit n
proc crossing {values n} {
    global t0 period ui
    expr {$t0 + 8 * $period + [dict get $values tx_delay] + $n * $ui
          + [dict get $values tx_edge] / 2}
}

# Worst distance, in ps, from each of the first four rising and four
# falling pad edges after the first compared bit to its strobe edge.
# Even bit starts carry stbp's rise and stbn's fall, odd ones stbp's
# fall and stbn's rise.
proc expected_skew {values} {
    global defaults compared_first ui
    set values [dict merge $defaults $values]
    set bits [measure::prbs7 200]
    set start [expr {[crossing $values 0] + [dict get $values stb_rise_p]
                     + $compared_first * $ui}]
    set rising 0
    set falling 0
    set worst 0.0
    for {set n 1} {$n < 200 && ($rising < 4 || $falling < 4)} {incr n} {
        if {[crossing $values $n] <= $start} {
            continue
        }
        set before [expr {[lindex $bits [expr {$n - 1}]] ^ [inverted $values [expr {$n - 1}]]}]
        set after  [expr {[lindex $bits $n] ^ [inverted $values $n]}]
        if {$before == $after} {
            continue
        }
        if {$after && $rising < 4} {
            incr rising
            set key [expr {$n % 2 ? "stb_rise_n" : "stb_rise_p"}]
        } elseif {!$after && $falling < 4} {
            incr falling
            set key [expr {$n % 2 ? "stb_fall_p" : "stb_fall_n"}]
        } else {
            continue
        }
        set worst [expr {max($worst, abs([dict get $values $key]))}]
    }
    expr {$worst * 1e12}
}

# Every printed figure against the stand-in's values
proc check_figures {result values} {
    global defaults vdd ui compared_bits
    set values [dict merge $defaults $values]
    list [expr {[deck::figure $result errors] == [expected_errors $values]}] \
         [expr {[deck::figure $result bits] == $compared_bits}] \
         [near [expr {0.6 * [dict get $values tx_edge] * 1e12}] [deck::figure $result edge_ps] 0.5] \
         [near [expr {max([dict get $values drv_r_up], [dict get $values drv_r_down])}] \
               [deck::figure $result rout_ohm] 0.01] \
         [near [expr {[dict get $values tx_current] * $vdd * $ui * 1e12}] \
               [deck::figure $result energy_pj_per_bit] 0.005] \
         [near [expected_skew $values] [deck::figure $result stb_skew_ps] 0.5] \
         [deck::failed $result]
}

proc passing {result} {
    set figures [dict get $result figures]
    expr {[dict exists $figures errors] && [dict get $figures errors] == 0}
}

# ------------------------------------------------------------------
# Clean stream
# ------------------------------------------------------------------
# Pull-up weaker than pull-down, and stbn's rise, which meets every
# rising pad edge here, furthest from its data.

set clean {}

test tx-1 {clean stream, rising edges and pull-up worst} -body {
    set result [run_tx clean $clean]
    list [expected_errors $clean] \
         [expr {[expected_skew $clean] == abs([dict get $defaults stb_rise_n]) * 1e12}] \
         [check_figures $result $clean]
} -result {0 1 {1 1 1 1 1 1 0}}

# ------------------------------------------------------------------
# Flipped bits
# ------------------------------------------------------------------
# Five bits inverted from compared bit 40 and three from compared bit
# 127, of which only the last compared bit counts. Pull-down weaker,
# stbp's fall furthest and early, a later pad, shorter edges and a
# larger supply current.

set flipped {
    tx_delay       30e-12
    tx_edge        40e-12
    tx_current     4.1e-3
    tx_flip_first  56
    tx_flip_count  5
    tx_flip2_first 143
    tx_flip2_count 3
    stb_rise_p     -8e-12
    stb_fall_p     -14e-12
    stb_rise_n     4e-12
    stb_fall_n     7e-12
    drv_r_up       33
    drv_r_down     45
}

test tx-2 {flipped bits, falling edges and pull-down worst} -body {
    set result [run_tx flipped $flipped]
    list [expected_errors $flipped] \
         [expr {[expected_skew $flipped] == abs([dict get $flipped stb_fall_p]) * 1e12}] \
         [check_figures $result $flipped]
} -result {6 1 {1 1 1 1 1 1 0}}

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

test tx-3 {a strobe that never toggles stops the deck} -body {
    set result [run_tx no_strobe {stb_swing 0}]
    list [deck::failed $result] [passing $result]
} -result {1 0}

test tx-4 {a pad that never rises stops the deck} -body {
    set result [run_tx no_data {tx_swing 0}]
    list [deck::failed $result] [passing $result]
} -result {1 0}

test tx-5 {a transmitter that draws no supply stops the deck} -body {
    set result [run_tx no_supply {tx_current 0}]
    list [deck::failed $result] [passing $result]
} -result {1 0}

# The ESD stand-in hands up to 31 fC with vdd_tx over the compared
# bits, about 0.24 fC a bit, on top of the stand-in's own draw.
test tx-7 {a draw of 0.5 fC a bit counts as none} -body {
    set result [run_tx trickle {tx_current 0.6e-6}]
    list [deck::failed $result] [passing $result]
} -result {1 0}

set small {tx_current 2.4e-6}

test tx-8 {a draw of 2 fC a bit counts} -body {
    set result [run_tx small_supply $small]
    check_figures $result $small
} -result {1 1 1 1 1 1 0}

proc without_pull_up {text} {
    regsub -line {^bup .*$} $text {} text
    return $text
}

# With no pull-up the up probe passes no current, and the deck must
# stop before dividing by it.
test tx-6 {a driver without pull-up stops the deck} -body {
    set result [run_tx no_pull_up {} without_pull_up]
    list [deck::failed $result] [dict exists [dict get $result figures] rout_ohm]
} -result {1 0}

cleanupTests
