# ------------------------------------------------------------------
# deck_channel.test  Known answers of the channel bench's measures
# ------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here deck_harness.tcl]

set deck       benches/channel.sp
set stand_in   [file join $here cases decks channel interposer.spice]
set frequency  600e6
set pi         [expr {acos(-1)}]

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

# Run the deck on the stand-in with one set of line values
proc run_channel {name values {edit {}}} {
    global deck stand_in
    set text [read_text $stand_in]
    if {$edit ne ""} {
        set text [{*}$edit $text]
    }
    set params ".param"
    dict for {key value} $values {
        append params " $key=$value"
    }
    deck::run channel_$name $deck "$params\n$text"
}

# Victim loss in dB of series R and L into the far pad's total C
proc loss_db {values} {
    global frequency pi
    set omega [expr {2 * $pi * $frequency}]
    set c [expr {[dict get $values ch_c] + [dict get $values ch_esd_vdd] + [dict get $values ch_esd_vss]}]
    set real [expr {1 - $omega * $omega * [dict get $values ch_l] * $c}]
    set imag [expr {$omega * [dict get $values ch_r] * $c}]
    expr {-10 * log10($real * $real + $imag * $imag)}
}

proc femtofarads {values args} {
    set total 0.0
    foreach key $args {
        set total [expr {$total + [dict get $values $key]}]
    }
    expr {$total * 1e15}
}

# ------------------------------------------------------------------
# Two networks
# ------------------------------------------------------------------
# The first sits near the specification's 2 dB and the second well
# below it. Plate and diode values differ, so a figure that drops or
# swaps one of them shows.

set near_spec {ch_r 1200 ch_l 0.5e-9 ch_c 110e-15 ch_plate 95e-15 ch_esd_vdd 31e-15 ch_esd_vss 24e-15}
set lossy     {ch_r 2500 ch_l 3e-9   ch_c 90e-15  ch_plate 80e-15 ch_esd_vdd 20e-15 ch_esd_vss 15e-15}

foreach name {near_spec lossy} {
    set result($name) [run_channel $name [set $name]]
}

test channel-1 {loss of the first network} -body {
    set expected [loss_db $near_spec]
    list [near $expected [deck::figure $result(near_spec) loss_db] 0.01] [expr {$expected < -1.5 && $expected > -2.5}]
} -result {1 1}

test channel-2 {loss of the second network} -body {
    set expected [loss_db $lossy]
    list [near $expected [deck::figure $result(lossy) loss_db] 0.01] [expr {$expected < -3}]
} -result {1 1}

test channel-3 {pad and diode capacitance of the first network} -body {
    list [near [femtofarads $near_spec ch_plate ch_esd_vdd ch_esd_vss] [deck::figure $result(near_spec) pad_ff] 0.1] \
         [near [femtofarads $near_spec ch_esd_vdd ch_esd_vss] [deck::figure $result(near_spec) esd_ff] 0.1]
} -result {1 1}

test channel-4 {pad and diode capacitance of the second network} -body {
    list [near [femtofarads $lossy ch_plate ch_esd_vdd ch_esd_vss] [deck::figure $result(lossy) pad_ff] 0.1] \
         [near [femtofarads $lossy ch_esd_vdd ch_esd_vss] [deck::figure $result(lossy) esd_ff] 0.1]
} -result {1 1}

test channel-5 {both runs end cleanly} -body {
    list [deck::failed $result(near_spec)] [deck::failed $result(lossy)]
} -result {0 0}

# ------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------

proc without_esd {text} {
    regsub {\.subckt pad_esd.*\.ends pad_esd} $text {} text
    return $text
}

proc open_victim {text} {
    regsub {xv nv fv wire_stand_in} $text {} text
    return $text
}

test channel-6 {a missing pad_esd stops the deck} -body {
    set run [run_channel no_esd $near_spec without_esd]
    list [deck::failed $run] [dict exists [dict get $run figures] loss_db]
} -result {1 0}

# The open victim leaves fv floating. ngspice reports the singular
# matrix and db(0), prints "loss_db = " with no value and exits 0.
test channel-7 {an open victim line stops the deck} -body {
    set run [run_channel open_victim $near_spec open_victim]
    list [deck::failed $run] [dict exists [dict get $run figures] loss_db]
} -result {1 0}

cleanupTests
