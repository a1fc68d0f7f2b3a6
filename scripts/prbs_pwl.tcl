# ------------------------------------------------------------------
# prbs_pwl.tcl  PRBS7 source tables of the block testbenches
# ------------------------------------------------------------------
#
# tclsh scripts/prbs_pwl.tcl TABLE prints one table, exactly as it
# stands in its deck below a line naming this script and the table.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib measure.tcl]

namespace eval prbs_pwl {
    variable tables {tx_words tx_expected deser_pairs frontend_data frontend_sent}
}

# ------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------

# Source level for a bit; the benches drive through an inverter, so
# the source holds the complement
proc prbs_pwl::level {bit} {
    expr {$bit ? "0" : "{vdd}"}
}

# Corner points of a stepped waveform: one step wherever the bit
# changes, held before the step and ramped over the edge after it
proc prbs_pwl::points {bits times edge initial unit format} {
    set points [list "0$unit" $initial]
    set now $initial
    foreach bit $bits t $times {
        set next [level $bit]
        if {$next ne $now} {
            lappend points [format $format $t]$unit $now
            lappend points [format $format [expr {$t + $edge}]]$unit $next
            set now $next
        }
    }
    return $points
}

# Continuation lines of six points each
proc prbs_pwl::lines {points separator} {
    set lines {}
    for {set first 0} {$first < [llength $points]} {incr first 12} {
        set pairs {}
        foreach {t v} [lrange $points $first [expr {$first + 11}]] {
            lappend pairs "$t $v"
        }
        lappend lines "+ [join $pairs $separator]"
    }
    return $lines
}

# ------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------

# tx.sp: four sources, word j on d0..d3 from t0 + (4.5 + 2j) periods
# plus 300 ps, bits 4j to 4j+3 of the sequence, 40 words
proc prbs_pwl::tx_words {} {
    set bits [measure::prbs7 160]
    set out {}
    foreach lane {0 1 2 3} {
        set lane_bits {}
        set times {}
        for {set word 0} {$word < 40} {incr word} {
            lappend lane_bits [lindex $bits [expr {4 * $word + $lane}]]
            lappend times [expr {1 + (4.5 + 2 * $word) * 1.666667 + 0.3}]
        }
        lappend out "vd$lane d${lane}_src 0 pwl("
        lappend out {*}[lines [points $lane_bits $times 0.05 "{vdd}" n %g] "  "]
        lappend out "+ )"
    }
    return [join $out \n]
}

# tx.sp: the 128 bits compared at the pad, after the first 16
proc prbs_pwl::tx_expected {} {
    return "compose expected values [lrange [measure::prbs7 144] 16 end]"
}

# deser_start.sp: pair k from t0 + (k + 0.5) periods plus 100 ps, f with
# bit 2k and r with bit 2k+1, 43 pairs
proc prbs_pwl::deser_pairs {} {
    set bits [measure::prbs7 86]
    set out {}
    foreach name {f r} offset {0 1} {
        set half_bits {}
        set times {}
        for {set pair 0} {$pair < 43} {incr pair} {
            lappend half_bits [lindex $bits [expr {2 * $pair + $offset}]]
            lappend times [expr {1 + ($pair + 0.5) * 1.666667 + 0.1}]
        }
        lappend out "v$name ${name}_src 0 pwl("
        lappend out {*}[lines [points $half_bits $times 0.05 "{vdd}" n %g] "  "]
        lappend out "+ )"
    }
    return [join $out \n]
}

# frontend.sp: 80 bits from bit 7 of the sequence, one a UI from 2 ns,
# with 30 ps edges; the pad idles high before them
proc prbs_pwl::frontend_data {} {
    set bits [lrange [measure::prbs7 87] 7 end]
    set times {}
    for {set bit 0} {$bit < 80} {incr bit} {
        lappend times [expr {2000 + $bit * 833.3333}]
    }
    set points [points $bits $times 30 0 p %.2f]
    set points [lreplace $points 0 0 0]
    set lines [lines $points " "]
    set last [lindex $lines end]
    return [join [list "vdata data_src 0 pwl(" {*}[lreplace $lines end end "$last)"]] \n]
}

# frontend.sp: the same 80 bits as sent
proc prbs_pwl::frontend_sent {} {
    return "compose sent values [lrange [measure::prbs7 87] 7 end]"
}

proc prbs_pwl::table {name} {
    variable tables
    if {$name ni $tables} {
        error "unknown table \"$name\", expected one of: [join $tables {, }]"
    }
    return [$name]
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/prbs_pwl.tcl TABLE ($prbs_pwl::tables)"
        exit 2
    }
    if {[catch {prbs_pwl::table [lindex $argv 0]} text]} {
        puts stderr $text
        exit 1
    }
    puts $text
}
