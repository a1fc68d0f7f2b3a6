# ------------------------------------------------------------------
# margin.tcl  Strobe code search of the margin scan
# ------------------------------------------------------------------
package provide hardix_margin 1.0

namespace eval margin {}

# A scan is a dict:
#   trained      trained strobe code
#   shift        code -> strobe delay from the trained code, s, codes 0 to 127
#   ui           unit interval, s
#   window_ui    scanned delay either side of the trained code, UI
#   coarse_ui    coarse step, UI
#   resolution   widest bracket left, codes
#   results      code -> errors, for the codes run so far

# ------------------------------------------------------------------
# Codes and delays
# ------------------------------------------------------------------
proc margin::require_scan {scan} {
    foreach key {trained shift ui window_ui coarse_ui resolution results} {
        if {![dict exists $scan $key]} {
            error "scan has no $key"
        }
    }
    if {[dict size [dict get $scan shift]] != 128} {
        error "strobe delay table holds [dict size [dict get $scan shift]] codes, not 128"
    }
    set previous ""
    foreach code [lsort -integer [dict keys [dict get $scan shift]]] {
        set value [dict get $scan shift $code]
        if {![string is double -strict $value]} {
            error "strobe delay of code $code is not a number: $value"
        }
        if {$previous ne "" && $value <= $previous} {
            error "strobe delay does not rise at code $code"
        }
        set previous $value
    }
}

# code whose delay is nearest, or -1 or 128 beyond the line's range
proc margin::code_at {scan delay} {
    set shift [dict get $scan shift]
    if {$delay < [dict get $shift 0]} { return -1 }
    if {$delay > [dict get $shift 127]} { return 128 }
    set best 0
    dict for {code value} $shift {
        if {abs($value - $delay) < abs([dict get $shift $best] - $delay)} { set best $code }
    }
    return $best
}

# first and last code within window_ui of the trained code
proc margin::window {scan} {
    set shift [dict get $scan shift]
    set reach [expr {[dict get $scan window_ui] * [dict get $scan ui]}]
    set lowest [dict get $scan trained]
    while {$lowest > 0 && -[dict get $shift [expr {$lowest - 1}]] <= $reach} { incr lowest -1 }
    set highest [dict get $scan trained]
    while {$highest < 127 && [dict get $shift [expr {$highest + 1}]] <= $reach} { incr highest }
    list $lowest $highest
}

# coarse step of a side in codes, at least one
proc margin::coarse {scan side} {
    set step [expr {[dict get $scan coarse_ui] * [dict get $scan ui]}]
    set trained [dict get $scan trained]
    if {$side eq "low"} {
        return [expr {max(1, $trained - [code_at $scan -$step])}]
    }
    expr {max(1, [code_at $scan $step] - $trained)}
}

# ------------------------------------------------------------------
# Brackets
# ------------------------------------------------------------------
# outermost error-free code joined to the trained code and the nearest
# failing code beyond it ("" when none has failed)
proc margin::tested_bracket {scan side} {
    set results [dict get $scan results]
    set trained [dict get $scan trained]
    set sign [expr {$side eq "low" ? -1 : 1}]
    set codes [lsort -integer [dict keys $results]]
    set bad ""
    foreach code $codes {
        if {$sign * ($code - $trained) > 0 && [dict get $results $code] > 0
                && ($bad eq "" || $sign * ($code - $bad) < 0)} {
            set bad $code
        }
    }
    set good $trained
    foreach code $codes {
        if {$sign * ($code - $trained) > 0 && [dict get $results $code] == 0
                && ($bad eq "" || $sign * ($code - $bad) < 0) && $sign * ($code - $good) > 0} {
            set good $code
        }
    }
    list $good $bad
}

# The eye repeats every UI, so the code one UI short of the other
# side's first failing code fails too. It closes the bracket when it
# is nearer than any failing code tested on this side.
proc margin::bracket {scan side} {
    lassign [tested_bracket $scan $side] good bad
    set how [expr {$bad eq "" ? "none" : "tested"}]
    set other [expr {$side eq "low" ? "high" : "low"}]
    lassign [tested_bracket $scan $other] -> other_bad
    if {$other_bad ne ""} {
        set sign [expr {$side eq "low" ? -1 : 1}]
        set image [code_at $scan [expr {[dict get $scan shift $other_bad] + $sign * [dict get $scan ui]}]]
        if {$sign * ($image - $good) > 0 && ($bad eq "" || $sign * ($image - $bad) < 0)} {
            set bad $image
            set how "one UI from code $other_bad"
        }
    }
    list $good $bad $how
}

# ------------------------------------------------------------------
# Next codes
# ------------------------------------------------------------------
# Coarse steps out from the outermost error-free code until a code
# fails, then an even split of the bracket. A side with no failing
# code stops at the window's end.
proc margin::side_codes {scan side count} {
    lassign [bracket $scan $side] good bad
    lassign [window $scan] lowest highest
    set sign [expr {$side eq "low" ? -1 : 1}]
    set end [expr {$side eq "low" ? $lowest : $highest}]
    set coarse [coarse $scan $side]
    set resolution [dict get $scan resolution]
    set codes {}
    if {$bad eq "" || $sign * ($bad - $good) > $coarse} {
        for {set k 1} {$k <= $count} {incr k} {
            set code [expr {$good + $sign * $k * $coarse}]
            if {$bad ne ""} {
                if {$sign * ($code - $bad) >= 0} { break }
            } elseif {$sign * ($code - $end) > 0} {
                if {$sign * ($good - $end) < 0 && $k == 1} { set code $end } else { break }
            }
            lappend codes $code
        }
    } elseif {abs($bad - $good) > $resolution} {
        for {set k 1} {$k <= $count} {incr k} {
            set code [expr {$good + int(round(($bad - $good) * $k / double($count + 1)))}]
            if {$code != $good && $code != $bad && $code ni $codes} { lappend codes $code }
        }
    }
    return $codes
}

# Codes of the next round, at most count. The trained code comes first
# and is taken as error-free until it has run. The round is shared one
# code at a time to the side with fewer codes run or chosen.
proc margin::next_codes {scan count} {
    set results [dict get $scan results]
    set trained [dict get $scan trained]
    set chosen {}
    if {![dict exists $results $trained]} {
        lappend chosen $trained
        incr count -1
        dict set scan results $trained 0
    } elseif {[dict get $results $trained] > 0} {
        return {}
    }
    set share [dict create low 0 high 0]
    set done [dict create low 0 high 0]
    foreach code [dict keys $results] {
        if {$code < $trained} { dict incr done low }
        if {$code > $trained} { dict incr done high }
    }
    for {set k 0} {$k < $count} {incr k} {
        set best ""
        foreach side {low high} {
            set have [dict get $share $side]
            set load [expr {$have + [dict get $done $side]}]
            if {[llength [side_codes $scan $side [expr {$have + 1}]]] > $have
                    && ($best eq "" || $load < $best_load)} {
                set best $side
                set best_load $load
            }
        }
        if {$best eq ""} { break }
        dict incr share $best
    }
    foreach side {low high} {
        if {[dict get $share $side] > 0} {
            lappend chosen {*}[side_codes $scan $side [dict get $share $side]]
        }
    }
    return $chosen
}
