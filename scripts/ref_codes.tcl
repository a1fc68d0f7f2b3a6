# ------------------------------------------------------------------
# ref_codes.tcl  Trained reference code of each corner for benches
# ------------------------------------------------------------------
#
# tclsh scripts/ref_codes.tcl ?OUTPUT? trains the logic harness on each
# corner's lane table and writes byte 0's reference code, keyed by the
# corner's supply and temperature, as .csparam lines for the decks.
# Without OUTPUT the text goes to stdout.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require hardix_lane

namespace eval ref_codes {
    variable byte 0
}

# ------------------------------------------------------------------
# Corners of the specification
# ------------------------------------------------------------------
# Returns a dict: corner -> {vdd temp}, in the file's order
proc ref_codes::corners {limits} {
    if {![file readable $limits]} {
        error "ref_codes: cannot read \"$limits\""
    }
    set handle [open $limits]
    set text [read $handle]
    close $handle

    set corners [dict create]
    foreach block [lrange [blocks $text] 1 end] {
        if {![regexp {^corner\]\]} $block]} continue
        set fields [dict create]
        foreach key {name vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*\$" $block -> value]} {
                error "ref_codes: a corner in $limits has no $key"
            }
            dict set fields $key $value
        }
        set name [dict get $fields name]
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $fields $key]]} {
                error "ref_codes: corner $name has $key \"[dict get $fields $key]\""
            }
        }
        dict set corners $name [list [dict get $fields vdd] [dict get $fields temp]]
    }
    if {[dict size $corners] == 0} {
        error "ref_codes: no corners in $limits"
    }
    return $corners
}

# Text split at every table-array header ([[...]])
proc ref_codes::blocks {text} {
    set pieces {}
    set start 0
    while {[regexp -start $start -indices {\n\s*\[\[} $text match]} {
        lappend pieces [string range $text $start [expr {[lindex $match 0] - 1}]]
        set start [expr {[lindex $match 1] + 1}]
    }
    lappend pieces [string range $text $start end]
    return $pieces
}

# ------------------------------------------------------------------
# Training
# ------------------------------------------------------------------
# Reference code of byte 0 after the logic trains on one table
proc ref_codes::trained {harness table workdir} {
    variable byte
    if {![file executable $harness]} {
        error "ref_codes: no logic harness at $harness; build it with make -C rtl harness"
    }
    if {![file readable $table]} {
        error "ref_codes: no table $table"
    }
    set codes [file join $workdir [file rootname [file tail $table]].codes]
    file delete $codes
    if {[catch {exec $harness --table $table --codes $codes 2>@1} output]} {
        error "ref_codes: harness failed on $table: $output"
    }
    set parsed [lane::read_codes $codes]
    if {[dict get $parsed flags $byte] ne "none"} {
        error "ref_codes: byte $byte flagged [dict get $parsed flags $byte] on $table"
    }
    return [dict get $parsed vref $byte]
}

# ------------------------------------------------------------------
# Text
# ------------------------------------------------------------------
proc ref_codes::text {corners codes} {
    set lines {}
    lappend lines "* ------------------------------------------------------------------"
    lappend lines "* ref_codes.spice  Trained reference code of each corner"
    lappend lines "* ------------------------------------------------------------------"
    lappend lines "* Written by scripts/ref_codes.tcl (make tables) from the logic's"
    lappend lines "* training on the model's lane tables in tests/cases/tables, byte 0."
    lappend lines "* Do not edit."
    lappend lines [format ".csparam %-14s = %d" ref_corners [dict size $corners]]
    set index 0
    dict for {name point} $corners {
        incr index
        lassign $point vdd temp
        lappend lines ""
        lappend lines "* $name"
        lappend lines [format ".csparam %-14s = %s" ref_supply_$index $vdd]
        lappend lines [format ".csparam %-14s = %s" ref_temp_$index $temp]
        lappend lines [format ".csparam %-14s = %d" ref_code_$index [dict get $codes $name]]
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
proc ref_codes::main {root output} {
    set corners [corners [file join $root signoff hardix.limits.toml]]
    set harness [file join $root build logic harness]
    set workdir [file join $root build ref_codes]
    file mkdir $workdir

    set codes [dict create]
    dict for {name point} $corners {
        set table [file join $root tests cases tables $name.table]
        dict set codes $name [trained $harness $table $workdir]
    }
    set text [text $corners $codes]
    if {$output eq ""} {
        puts -nonewline $text
    } else {
        set handle [open $output w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/ref_codes.tcl ?OUTPUT?"
        exit 2
    }
    if {[catch {ref_codes::main $root [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
