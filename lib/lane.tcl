# ------------------------------------------------------------------
# lane.tcl  Strobe phase and bit registration for the lane bench
# ------------------------------------------------------------------
package require hardix_measure
package provide hardix_lane 1.0

namespace eval lane {}

# ------------------------------------------------------------------
# Phase arithmetic
# ------------------------------------------------------------------
proc lane::wrap {value period} {
    if {$period <= 0} { error "lane::wrap: period must be positive" }
    set value [expr {fmod($value, $period)}]
    expr {$value < 0 ? $value + $period : $value}
}

# Signed distance from a to b, folded into [-period/2, period/2)
proc lane::phase_error {a b period} {
    expr {[lane::wrap [expr {$b - $a + $period / 2.0}] $period] - $period / 2.0}
}

# Mean phase of event times modulo one period
proc lane::circular_mean {times period} {
    if {[llength $times] == 0} { error "lane::circular_mean: no events" }
    set pi 3.141592653589793
    set sx 0.0
    set sy 0.0
    foreach t $times {
        set angle [expr {2 * $pi * [lane::wrap $t $period] / $period}]
        set sx [expr {$sx + cos($angle)}]
        set sy [expr {$sy + sin($angle)}]
    }
    if {hypot($sx, $sy) < 0.5 * sqrt([llength $times])} {
        error "lane::circular_mean: events are spread over the whole period"
    }
    lane::wrap [expr {atan2($sy, $sx) / (2 * $pi) * $period}] $period
}

# ------------------------------------------------------------------
# Strobe code
# ------------------------------------------------------------------
# codes: codes simulated, ascending. phases: clk edge phase at the
# sampler for each, modulo the clock period (two UI), which no step
# between neighbouring codes may exceed. target: the wanted sampling
# phase modulo one UI. Returns the least code whose interpolated edge
# lands within half a code step of the target.
proc lane::choose_code {codes phases target ui} {
    if {[llength $codes] < 2 || [llength $codes] != [llength $phases]} {
        error "lane::choose_code: need matching codes and phases, two or more"
    }
    set delays [lane::unwrap_delays $codes $phases [expr {2 * $ui}]]

    set first [lindex $codes 0]
    set last  [lindex $codes end]
    set start [lindex $phases 0]
    set best ""
    for {set code $first} {$code <= $last} {incr code} {
        set delay [lane::interpolate $codes $delays $code]
        set error [lane::phase_error $target [expr {$start + $delay}] $ui]
        set slope [lane::local_slope $codes $delays $code]
        if {abs($error) <= $slope / 2.0 + 1e-15} {
            return $code
        }
        if {$best eq "" || abs($error) < $best_error} {
            set best $code
            set best_error [expr {abs($error)}]
        }
    }
    error "lane::choose_code: no code reaches the target; closest is $best, [format %.1f [expr {$best_error * 1e12}]] ps off"
}

# Delay added at each code from code 0, from clock phases modulo the
# clock period; no step between neighbouring codes may reach a period.
proc lane::unwrap_delays {codes phases period} {
    set delays {0.0}
    for {set k 1} {$k < [llength $codes]} {incr k} {
        if {[lindex $codes $k] <= [lindex $codes [expr {$k - 1}]]} {
            error "lane::unwrap_delays: codes must ascend"
        }
        set step [lane::wrap [expr {[lindex $phases $k] - [lindex $phases [expr {$k - 1}]]}] $period]
        lappend delays [expr {[lindex $delays end] + $step}]
    }
    return $delays
}

proc lane::interpolate {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x1 [lindex $xs $k]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set y0 [lindex $ys [expr {$k - 1}]]
            set y1 [lindex $ys $k]
            return [expr {$y0 + ($y1 - $y0) * double($x - $x0) / ($x1 - $x0)}]
        }
    }
    error "lane::interpolate: $x is beyond the table"
}

proc lane::local_slope {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        if {$x <= [lindex $xs $k] || $k == [llength $xs] - 1} {
            set x0 [lindex $xs [expr {$k - 1}]]
            set x1 [lindex $xs $k]
            return [expr {([lindex $ys $k] - [lindex $ys [expr {$k - 1}]]) / double($x1 - $x0)}]
        }
    }
}

# ------------------------------------------------------------------
# Bits at a pad
# ------------------------------------------------------------------
# Samples the waveform once a UI at each of `phases` trial phases from
# t_from, aligns each sample train with the periodic pattern, and keeps
# the centre of the widest run of phases with the fewest errors.
# Returns t_centre (first sample time), offset and errors.
proc lane::register_bits {times values threshold ui t_from count pattern {phases 32}} {
    set results {}
    for {set k 0} {$k < $phases} {incr k} {
        set first [expr {$t_from + $k * $ui / $phases}]
        set sample_times {}
        for {set i 0} {$i < $count} {incr i} {
            lappend sample_times [expr {$first + $i * $ui}]
        }
        set bits [measure::decide $times $values $threshold $sample_times]
        lappend results [measure::align $bits $pattern]
    }

    set fewest [dict get [lindex $results 0] errors]
    foreach result $results {
        set fewest [expr {min($fewest, [dict get $result errors])}]
    }

    # widest circular run of phases at the fewest errors
    set best_start -1
    set best_length 0
    for {set start 0} {$start < $phases} {incr start} {
        set previous [expr {($start - 1 + $phases) % $phases}]
        if {[dict get [lindex $results $start] errors] != $fewest} continue
        if {[dict get [lindex $results $previous] errors] == $fewest && $start != 0} continue
        set length 0
        while {$length < $phases && [dict get [lindex $results [expr {($start + $length) % $phases}]] errors] == $fewest} {
            incr length
        }
        if {$length > $best_length} {
            set best_start $start
            set best_length $length
        }
    }

    set centre [expr {$best_start + ($best_length - 1) / 2.0}]
    set index [expr {int(round($centre))}]
    if {$index >= $phases} {
        set index [expr {$index - $phases}]
        set centre [expr {$centre - $phases}]
    }
    set t_centre [expr {$t_from + $centre * $ui / $phases}]
    set offset [dict get [lindex $results $index] offset]
    dict create t_centre $t_centre offset $offset errors $fewest phases $best_length
}

# Pattern bits from a circular offset, count long
proc lane::pattern_from {pattern offset count} {
    set period [llength $pattern]
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend bits [lindex $pattern [expr {($i + $offset) % $period}]]
    }
    return $bits
}

# ------------------------------------------------------------------
# Trained codes
# ------------------------------------------------------------------
# Reads the codes file that the logic harness writes after training
# on a corner's table. Every record is checked, both bytes and all 36
# trims must be there, and a failed training is an error that names
# its flags.
proc lane::read_codes {path} {
    if {![file readable $path]} {
        error "lane::read_codes: cannot read \"$path\""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set ranges {swap 1 strobe 127 vref 31 trim 63}
    set codes [dict create flags {} swap {} strobe {} vref {} trim {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set key [lindex $fields 0]
        set where "lane::read_codes: $path line $number"
        switch -- $key {
            result {
                lane::require_fields $where $fields 2
                if {[lindex $fields 1] ni {trained failed}} {
                    error "$where: result must be trained or failed, got \"[lindex $fields 1]\""
                }
                dict set codes result [lindex $fields 1]
            }
            flags {
                lane::require_fields $where $fields 3
                set byte [lane::require_code $where byte [lindex $fields 1] 1]
                dict set codes flags $byte [lindex $fields 2]
            }
            swap - strobe - vref {
                lane::require_fields $where $fields 3
                set byte [lane::require_code $where byte [lindex $fields 1] 1]
                set value [lane::require_code $where $key [lindex $fields 2] [dict get $ranges $key]]
                dict set codes $key $byte $value
            }
            trim {
                lane::require_fields $where $fields 5
                set byte [lane::require_code $where byte [lindex $fields 1] 1]
                set wire [lane::require_code $where wire [lindex $fields 2] 8]
                set half [lindex $fields 3]
                if {$half ni {r f}} {
                    error "$where: half must be r or f, got \"$half\""
                }
                set value [lane::require_code $where trim [lindex $fields 4] 63]
                dict set codes trim "$byte $wire $half" $value
            }
            cycles - requests - ack_cycles {
                lane::require_fields $where $fields 2
                dict set codes $key [lane::require_code $where $key [lindex $fields 1] 1000000000]
            }
            default {
                error "$where: unknown record \"$key\""
            }
        }
    }

    # completeness
    foreach key {result cycles requests ack_cycles} {
        if {![dict exists $codes $key]} {
            error "lane::read_codes: $path has no $key record"
        }
    }
    if {[dict get $codes result] ne "trained"} {
        error "lane::read_codes: training failed, flags [dict get $codes flags]"
    }
    foreach key {flags swap strobe vref} {
        foreach byte {0 1} {
            if {![dict exists $codes $key $byte]} {
                error "lane::read_codes: $path has no $key record for byte $byte"
            }
        }
    }
    foreach byte {0 1} {
        for {set wire 0} {$wire <= 8} {incr wire} {
            foreach half {r f} {
                if {![dict exists [dict get $codes trim] "$byte $wire $half"]} {
                    error "lane::read_codes: $path has no trim for byte $byte wire $wire half $half"
                }
            }
        }
    }
    return $codes
}

proc lane::require_fields {where fields count} {
    if {[llength $fields] != $count} {
        error "$where: expected $count fields, got [llength $fields]"
    }
}

proc lane::require_code {where name value largest} {
    if {![string is entier -strict $value] || $value < 0 || $value > $largest} {
        error "$where: $name must be a whole number from 0 to $largest, got \"$value\""
    }
    return [expr {$value}]
}

# Bits of a code, most significant first
proc lane::code_bits {code width} {
    set bits {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend bits [expr {($code >> $k) & 1}]
    }
    return $bits
}

# ------------------------------------------------------------------
# Eye centre and the sampler's decision
# ------------------------------------------------------------------
# Middle of the open run that measure::eye_width found, from the t0
# and bin count it was given
proc lane::eye_centre {t0 opening ui bins} {
    foreach name {width start} {
        if {![dict exists $opening $name] || ![string is double -strict [dict get $opening $name]]} {
            error "lane::eye_centre: the opening has no $name"
        }
    }
    set width [dict get $opening width]
    if {$width <= 0} {
        error "lane::eye_centre: the eye is shut"
    }
    expr {$t0 + [dict get $opening start] + ($width - $ui / $bins) / 2.0}
}

# Decision delays from a sampler bench log: the four
# decision_delay_<half>_<edge>_ps lines, in seconds. A missing,
# repeated or unreadable line fails.
proc lane::decision_delays {text} {
    set delays [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*decision_delay_([rf])_(rise|fall)_ps\s*=\s*(\S+)\s*$} $line -> half edge value]} {
            if {![string is double -strict $value]} {
                error "lane::decision_delays: $half $edge reads \"$value\""
            }
            if {[dict exists $delays $half $edge]} {
                error "lane::decision_delays: $half $edge given twice"
            }
            dict set delays $half $edge [expr {$value * 1e-12}]
        }
    }
    foreach half {r f} {
        foreach edge {rise fall} {
            if {![dict exists $delays $half $edge]} {
                error "lane::decision_delays: no decision delay for $half $edge"
            }
        }
    }
    return $delays
}

# Margin of a sampler's decision inside an eye of the given width
# placed about centre. The decision comes the delay after the clock,
# earliest for the edge with the shorter delay and latest for the
# other; the earliest is held against the eye's opening and the latest
# against its closing. Times may be phases, folded to the centre's UI.
proc lane::decision_margin {centre width clock early late ui} {
    foreach name {centre width clock early late ui} {
        if {![string is double -strict [set $name]]} {
            error "lane::decision_margin: $name is not a number: \"[set $name]\""
        }
    }
    if {$width <= 0} {
        error "lane::decision_margin: the eye is shut"
    }
    if {$late < $early} {
        error "lane::decision_margin: late delay precedes early delay"
    }
    set first [lane::phase_error $centre [expr {$clock + $early}] $ui]
    set last  [lane::phase_error $centre [expr {$clock + $late}] $ui]
    expr {min($width / 2.0 + $first, $width / 2.0 - $last)}
}

# Difference of a model figure from the transistors', in percent of
# the transistors'
proc lane::error_pct {model transistor} {
    foreach name {model transistor} {
        if {![string is double -strict [set $name]]} {
            error "lane::error_pct: $name is not a number: \"[set $name]\""
        }
    }
    if {$transistor <= 0} {
        error "lane::error_pct: the transistor figure must be positive, got $transistor"
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}
