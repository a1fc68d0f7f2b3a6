# ------------------------------------------------------------------
# deck_deser_start.test  Known answers of the start-state comparison
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

set deck      benches/deser_start.sp
set stand_ins [file join $here cases decks deser_start]
set words     16

# ------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set defaults {
    kit_gn         5e-3
    kit_gp         5e-3
    kit_vth        0.6
    kit_slope      0.03
    tog_leak       0
    des_swing      1
    des_flip_first 13
    des_flip_words 5
    des_flip_q0    0
    des_flip_q1    1
    des_flip_q2    1
    des_flip_q3    0
}

proc run_tree {name values} {
    global deck stand_ins defaults
    set text ""
    foreach file [list [file join $stand_ins .. kit_devices.spice] [file join $stand_ins byte_tree.spice]] {
        append text [read_text $file] \n
    }
    set params ".param"
    dict for {key value} [dict merge $defaults $values] {
        append params " $key=$value"
    }
    deck::run deser_start_$name $deck "$params\n$text"
}

# Printed words of both runs, one list of four bits a word
proc printed_words {result} {
    set words {}
    foreach {line index b0 b1 b2 b3} [regexp -all -inline -line \
            {^word (\d+): ([01]) ([01]) ([01]) ([01])$} [dict get $result log]] {
        lappend words [list $b0 $b1 $b2 $b3]
    }
    return $words
}

# Word w is the binary count w, inverted on the flagged outputs inside
# the flip window when the toggle leaks its start state
proc expected_words {values leaked} {
    global defaults words
    set values [dict merge $defaults $values]
    set first [dict get $values des_flip_first]
    set last  [expr {$first + [dict get $values des_flip_words]}]
    set out {}
    for {set word 0} {$word < $words} {incr word} {
        set bits {}
        foreach lane {0 1 2 3} {
            set bit [expr {($word >> $lane) & 1}]
            if {$leaked && $word >= $first && $word < $last
                    && [dict get $values des_flip_q$lane]} {
                set bit [expr {1 - $bit}]
            }
            lappend bits $bit
        }
        lappend out $bits
    }
    return $out
}

# Words inside both the window and the compared range, times the
# number of flagged outputs
proc expected_mismatches {values} {
    global defaults words
    set values [dict merge $defaults $values]
    set first [dict get $values des_flip_first]
    set last  [expr {min($first + [dict get $values des_flip_words], $words)}]
    set lanes 0
    foreach lane {0 1 2 3} {
        incr lanes [dict get $values des_flip_q$lane]
    }
    expr {($last - $first) * $lanes}
}

proc free_levels {result} {
    if {![regexp -line {start 0 and start 1: (\S+) (\S+)$} [dict get $result log] -> first second]} {
        return {}
    }
    list $first $second
}

# ------------------------------------------------------------------
# Agreeing pair
# ------------------------------------------------------------------
# The toggle starts from both states, as the clk300 levels while free
# show, and the reset lines both runs up on phase a.

set agree [run_tree agree {}]

test deser_start-1 {both start states give the same words} -body {
    list [deck::figure $agree start_mismatch_bits] [deck::figure $agree words] [deck::failed $agree]
} -result [list 0 $words 0]

test deser_start-2 {words are read at their own sampling times} -body {
    expr {[printed_words $agree] eq [concat [expected_words {} 0] [expected_words {} 0]]}
} -result 1

test deser_start-3 {the two runs start from opposite toggle states} -body {
    free_levels $agree
} -result {0 1.2}

# ------------------------------------------------------------------
# Differing pair
# ------------------------------------------------------------------
# The start state survives the reset, and the high start inverts q1
# and q2 in words 13 to 17. Only words 13 to 15 are compared.

set leak {tog_leak 1}
set differ [run_tree differ $leak]

test deser_start-4 {a start state that survives the reset} -body {
    set expected [expected_mismatches $leak]
    list [expr {[deck::figure $differ start_mismatch_bits] == $expected}] [expr {$expected > 0}] \
         [deck::figure $differ words] [deck::failed $differ]
} -result [list 1 1 $words 0]

test deser_start-5 {words of the leaking pair} -body {
    expr {[printed_words $differ] eq [concat [expected_words $leak 0] [expected_words $leak 1]]}
} -result 1

# ------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------

# Outputs stuck low agree in both runs. The deck compares the runs with
# each other only, never with the data sent or with a toggling word,
# so it prints start_mismatch_bits = 0 and words = 16 with exit 0.
test deser_start-6 {outputs stuck low stop the deck} -body {
    set result [run_tree stuck {des_swing 0}]
    list [deck::failed $result] [dict exists [dict get $result figures] start_mismatch_bits]
} -result {1 0}

cleanupTests
