# ------------------------------------------------------------------
# measure.tcl  Waveform measurements for the lane testbench
# ------------------------------------------------------------------

package require Tcl 8.6
package provide hardix_measure 1.0

namespace eval measure {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------
# Argument checks
# ------------------------------------------------------------------

proc measure::require_number {name value} {
    if {![string is double -strict $value]} {
        error "$name must be a number, got \"$value\""
    }
}

proc measure::require_waveform {times values} {
    set count [llength $times]
    if {$count < 2} {
        error "waveform needs at least 2 points, got $count"
    }
    if {[llength $values] != $count} {
        error "waveform has $count times but [llength $values] values"
    }
}

proc measure::require_bits {name bits} {
    if {[llength $bits] == 0} {
        error "$name is empty"
    }
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "$name holds \"$bit\", expected only 0 and 1"
        }
    }
}

proc measure::require_inside {times t} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$t < $first || $t > $last} {
        error "time $t is outside the waveform ($first to $last)"
    }
}

# ------------------------------------------------------------------
# Waveform tables
# ------------------------------------------------------------------

proc measure::read_table {path} {
    variable number

    if {![file exists $path]} {
        error "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines [split $text \n]
    set filled [lsearch -all -not -regexp $lines {^\s*$}]
    if {[llength $filled] == 0} {
        error "$path: empty file"
    }

    # Header line
    set header [lindex $lines [lindex $filled 0]]
    if {[regexp "^\\s*(?:$number\\s+)*$number\\s*\$" $header]} {
        error "$path: no header line (line [expr {[lindex $filled 0] + 1}] holds numbers)"
    }
    set names [regexp -all -inline {\S+} $header]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "$path: repeated column name in header"
    }
    set width [llength $names]
    if {[llength $filled] < 2} {
        error "$path: header but no data rows"
    }

    # Data rows
    # The body is checked as a whole, because a check per line takes
    # seconds on a 300,000-row file. A failure is then traced to its line.
    set rows [lmap index [lrange $filled 1 end] {lindex $lines $index}]
    set good [expr {![regexp {[^-+.0-9eE \t\r\n]} [join $rows \n]]}]
    foreach row $rows {
        if {!$good || [llength $row] != $width} {
            set good 0
            break
        }
    }
    set columns {}
    for {set column 0} {$good && $column < $width} {incr column} {
        set fields [lsearch -all -inline -index $column -subindices $rows *]
        if {[catch {lmap field $fields {expr {double($field)}}} values]} {
            set good 0
        }
        lappend columns $values
    }
    if {!$good} {
        error [row_problem $path $lines $filled $width]
    }

    # Time order
    set previous -Inf
    set row 0
    foreach t [lindex $columns 0] {
        if {$t <= $previous} {
            set line [expr {[lindex $filled $row+1] + 1}]
            error "$path: line $line: [lindex $names 0] does not increase"
        }
        set previous $t
        incr row
    }

    set table [dict create]
    foreach name $names values $columns {
        dict set table $name $values
    }
    return $table
}

proc measure::row_problem {path lines filled width} {
    variable number
    foreach index [lrange $filled 1 end] {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        set line [expr {$index + 1}]
        if {[llength $fields] != $width} {
            return "$path: line $line has [llength $fields] fields, header has $width"
        }
        foreach field $fields {
            if {![regexp "^$number\$" $field]} {
                return "$path: line $line: \"$field\" is not a number"
            }
        }
    }
    return "$path: unreadable data rows"
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column \"$name\" in table (have: [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------
# Test pattern
# ------------------------------------------------------------------

# The first seven bits are the seed, most significant bit first, and
# every later bit is b(n) = b(n-6) xor b(n-7).
proc measure::prbs7 {count {seed 0x7F}} {
    if {![string is entier -strict $count] || $count < 0} {
        error "prbs7 count must be a non-negative integer, got \"$count\""
    }
    if {![string is entier -strict $seed] || $seed < 1 || $seed > 127} {
        error "prbs7 seed must be a nonzero 7-bit integer (1 to 127), got \"$seed\""
    }
    set state [expr {$seed}]
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {($state >> 6) & 1}]
        lappend bits $bit
        set feedback [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $feedback) & 0x7F}]
    }
    return $bits
}

# ------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------

proc measure::value_at {times values t} {
    require_waveform $times $values
    require_number "time" $t
    require_inside $times $t

    set index [lsearch -real -sorted -bisect $times $t]
    if {$index >= [llength $times] - 1} {
        set index [expr {[llength $times] - 2}]
    }
    lassign [lrange $times $index $index+1] t1 t2
    lassign [lrange $values $index $index+1] v1 v2
    return [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
}

# Points must lie inside the waveform. Each is found by bisection,
# because an eye grid is coarser than the simulator time step.
proc measure::sample {times values points} {
    set last [expr {[llength $times] - 2}]
    set result {}
    foreach t $points {
        set index [lsearch -real -sorted -bisect $times $t]
        if {$index > $last} {
            set index $last
        }
        set t1 [lindex $times $index]
        set v1 [lindex $values $index]
        incr index
        set t2 [lindex $times $index]
        set v2 [lindex $values $index]
        lappend result [expr {$v1 + ($v2 - $v1) * ($t - $t1) / ($t2 - $t1)}]
    }
    return $result
}

proc measure::crossings {times values threshold {direction both}} {
    require_waveform $times $values
    require_number "threshold" $threshold
    if {$direction ni {rise fall both}} {
        error "direction must be rise, fall or both, got \"$direction\""
    }

    # Samples exactly at the threshold take no side. A crossing through
    # them is placed at the first such sample, and a touch that returns
    # to the same side is not a crossing.
    set result {}
    set side 0
    set touch {}
    set t_previous {}
    set v_previous {}
    foreach t $times v $values {
        if {$v > $threshold} {
            set now 1
        } elseif {$v < $threshold} {
            set now -1
        } else {
            if {$touch eq {}} {
                set touch $t
            }
            set t_previous $t
            set v_previous $v
            continue
        }
        if {$side != 0 && $now != $side} {
            if {$touch ne {}} {
                set crossing $touch
            } else {
                set crossing [expr {$t_previous + ($threshold - $v_previous) * ($t - $t_previous) / ($v - $v_previous)}]
            }
            if {$direction eq "both" || ($now > 0) == ($direction eq "rise")} {
                lappend result $crossing
            }
        }
        set side $now
        set touch {}
        set t_previous $t
        set v_previous $v
    }
    return $result
}

proc measure::decide {times values threshold sample_times} {
    require_waveform $times $values
    require_number "threshold" $threshold
    set bits {}
    foreach t $sample_times {
        lappend bits [expr {[value_at $times $values $t] > $threshold}]
    }
    return $bits
}

# ------------------------------------------------------------------
# Bit errors
# ------------------------------------------------------------------

proc measure::align {received sent} {
    require_bits "received" $received
    require_bits "sent" $sent
    set bits [llength $received]
    if {$bits < 14} {
        error "received has $bits bits, at least 14 are needed to fix an offset"
    }

    set period [llength $sent]
    set best_errors [expr {$bits + 1}]
    set best_offset 0
    for {set offset 0} {$offset < $period} {incr offset} {
        set errors 0
        set position $offset
        foreach bit $received {
            if {$bit != [lindex $sent $position]} {
                if {[incr errors] >= $best_errors} {
                    break
                }
            }
            if {[incr position] == $period} {
                set position 0
            }
        }
        if {$errors < $best_errors} {
            set best_errors $errors
            set best_offset $offset
        }
    }
    return [dict create errors $best_errors bits $bits offset $best_offset]
}

# ------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------

# Samples of every labelled UI inside the waveform at bins phases,
# in UI order, with the bits of those UIs
proc measure::fold_eye {times values ui t0 bits bins} {
    require_waveform $times $values
    require_number "ui" $ui
    require_number "t0" $t0
    require_bits "bits" $bits
    if {$ui <= 0} {
        error "ui must be positive, got $ui"
    }
    if {![string is entier -strict $bins] || $bins < 1} {
        error "bins must be a positive integer, got \"$bins\""
    }

    # UIs inside the waveform
    set first [lindex $times 0]
    set last  [lindex $times end]
    set used {}
    set points {}
    set ones 0
    set zeros 0
    set index 0
    foreach bit $bits {
        set start [expr {$t0 + $index * $ui}]
        if {$start >= $first && $start + $ui <= $last} {
            lappend used $bit
            if {$bit} {
                incr ones
            } else {
                incr zeros
            }
            for {set phase 0} {$phase < $bins} {incr phase} {
                lappend points [expr {$start + $phase * $ui / $bins}]
            }
        }
        incr index
    }
    if {$ones < 8 || $zeros < 8} {
        error "eye needs 8 UIs of each bit inside the waveform, got $ones ones and $zeros zeros"
    }
    dict create used $used samples [sample $times $values $points]
}

# Lowest 1 and highest 0 at one phase
proc measure::eye_bounds {used samples bins phase} {
    set low_one  Inf
    set high_zero -Inf
    set position $phase
    foreach bit $used {
        set v [lindex $samples $position]
        if {$bit} {
            if {$v < $low_one} {
                set low_one $v
            }
        } elseif {$v > $high_zero} {
            set high_zero $v
        }
        incr position $bins
    }
    list $low_one $high_zero
}

proc measure::eye_height {times values ui t0 bits {bins 64}} {
    set folded [fold_eye $times $values $ui $t0 $bits $bins]
    set used [dict get $folded used]
    set samples [dict get $folded samples]

    # Best phase
    set best_height {}
    set best_phase 0
    for {set phase 0} {$phase < $bins} {incr phase} {
        lassign [eye_bounds $used $samples $bins $phase] low_one high_zero
        set height [expr {$low_one - $high_zero}]
        if {$best_height eq {} || $height > $best_height} {
            set best_height $height
            set best_phase $phase
        }
    }
    return [dict create height $best_height \
                phase [expr {$best_phase * $ui / $bins}] count [llength $used]]
}

# Horizontal opening at a threshold: the longest run of phases at
# which every 1 lies above the threshold and every 0 below it. t0 must
# put the eye centre near mid-UI (register_bits's t_centre less half a
# UI), because a run is not followed across the UI boundary.
proc measure::eye_width {times values ui t0 bits threshold {bins 128}} {
    require_number "threshold" $threshold
    set folded [fold_eye $times $values $ui $t0 $bits $bins]
    set used [dict get $folded used]
    set samples [dict get $folded samples]

    set best 0
    set best_start 0
    set run 0
    for {set phase 0} {$phase < $bins} {incr phase} {
        lassign [eye_bounds $used $samples $bins $phase] low_one high_zero
        if {$low_one > $threshold && $high_zero < $threshold} {
            if {$run == 0} {
                set run_start $phase
            }
            incr run
            if {$run > $best} {
                set best $run
                set best_start $run_start
            }
        } else {
            set run 0
        }
    }
    return [dict create width [expr {$best * $ui / $bins}] \
                start [expr {$best_start * $ui / $bins}] count [llength $used]]
}

proc measure::find_start {times values threshold ui bits t_lo t_hi {steps 200}} {
    # The threshold is checked but not used, because the inner eye
    # height does not depend on it.
    require_number "threshold" $threshold
    require_number "t_lo" $t_lo
    require_number "t_hi" $t_hi
    if {$t_hi <= $t_lo} {
        error "t_hi ($t_hi) must be later than t_lo ($t_lo)"
    }
    if {![string is entier -strict $steps] || $steps < 1} {
        error "steps must be a positive integer, got \"$steps\""
    }

    set best {}
    for {set step 0} {$step < $steps} {incr step} {
        set t0 [expr {$t_lo + $step * ($t_hi - $t_lo) / $steps}]
        set eye [eye_height $times $values $ui $t0 $bits]
        if {$best eq {} || [dict get $eye height] > [dict get $best height]} {
            set best [dict set eye t0 $t0]
        }
    }
    return $best
}

# ------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------

# ngspice reports a source's branch current as negative while the
# source delivers power, so the integral is negated.
proc measure::supply_energy {times current volts t_start t_end} {
    require_waveform $times $current
    require_number "volts" $volts
    require_number "t_start" $t_start
    require_number "t_end" $t_end
    if {$t_end <= $t_start} {
        error "t_end ($t_end) must be later than t_start ($t_start)"
    }
    require_inside $times $t_start
    require_inside $times $t_end

    set index [expr {[lsearch -real -sorted -bisect $times $t_start] + 1}]
    set t_previous $t_start
    set i_previous [value_at $times $current $t_start]
    set charge 0.0
    while {$index < [llength $times] && [lindex $times $index] < $t_end} {
        set t [lindex $times $index]
        set i [lindex $current $index]
        set charge [expr {$charge + 0.5 * ($i + $i_previous) * ($t - $t_previous)}]
        set t_previous $t
        set i_previous $i
        incr index
    }
    set i_end [value_at $times $current $t_end]
    set charge [expr {$charge + 0.5 * ($i_end + $i_previous) * ($t_end - $t_previous)}]
    return [expr {-$volts * $charge}]
}
