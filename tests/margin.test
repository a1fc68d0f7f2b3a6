# ------------------------------------------------------------------
# margin.test  Strobe code search of the margin scan
# ------------------------------------------------------------------
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]
package require hardix_margin

set ui 833.333e-12

# scan over a line of equal steps, 42 codes a UI
proc scan_of {trained {step {}}} {
    global ui
    if {$step eq ""} { set step [expr {$ui / 42}] }
    set shift [dict create]
    for {set code 0} {$code < 128} {incr code} {
        dict set shift $code [expr {($code - $trained) * $step}]
    }
    dict create trained $trained shift $shift ui $ui window_ui 0.5 coarse_ui 0.25 \
        resolution 2 results [dict create]
}

# errors of a code for a closed band [first, last] repeating every 42 codes
proc errors_at {code first last} {
    set phase [expr {($code - $first) % 42}]
    expr {$phase <= $last - $first ? 7 : 0}
}

# the search run to its end, rounds of jobs codes
proc search {scan first last jobs {limit 20}} {
    set runs 0
    while {$runs < $limit} {
        set round [lrange [margin::next_codes $scan $jobs] 0 [expr {$jobs - 1}]]
        if {[llength $round] == 0} { break }
        foreach code $round {
            dict set scan results $code [errors_at $code $first $last]
        }
        incr runs [llength $round]
    }
    return $scan
}

# an edge is found when its good code is error-free, its bad code
# fails and they are at most the resolution apart
proc found {scan side first last} {
    lassign [margin::bracket $scan $side] good bad
    expr {$bad ne "" && [errors_at $good $first $last] == 0 && [errors_at $bad $first $last] > 0
          && abs($bad - $good) <= 2}
}

# ------------------------------------------------------------------
# Window and steps
# ------------------------------------------------------------------
test window-1 {half a UI either side of the trained code} -body {
    margin::window [scan_of 60 20e-12]
} -result {40 80}

test window-2 {a quarter UI is ten codes of 20 ps} -body {
    set scan [scan_of 60 20e-12]
    list [margin::coarse $scan low] [margin::coarse $scan high]
} -result {10 10}

test code-at-1 {nearest code, and codes past the line} -body {
    set scan [scan_of 60 20e-12]
    list [margin::code_at $scan 41e-12] [margin::code_at $scan -2e-9] [margin::code_at $scan 2e-9]
} -result {62 -1 128}

# ------------------------------------------------------------------
# Brackets
# ------------------------------------------------------------------
test bracket-1 {an error-free code past a failing one is the next eye} -body {
    set scan [scan_of 60]
    dict set scan results [dict create 60 0 66 0 70 5 80 0]
    margin::bracket $scan high
} -result {66 70 tested}

test bracket-2 {a failing code one UI away closes the other side} -body {
    set scan [scan_of 60]
    dict set scan results [dict create 60 0 70 5]
    margin::bracket $scan low
} -result {60 28 {one UI from code 70}}

test bracket-3 {a nearer failing code tested wins over the image} -body {
    set scan [scan_of 60]
    dict set scan results [dict create 60 0 70 5 45 3]
    margin::bracket $scan low
} -result {60 45 tested}

# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
test search-1 {closed band above the trained code, both edges found} -body {
    set scan [search [scan_of 60] 71 84 1]
    list [found $scan low 71 84] [found $scan high 71 84]
} -result {1 1}

test search-2 {closed band below the trained code, both edges found} -body {
    set scan [search [scan_of 60] 36 49 2]
    list [found $scan low 36 49] [found $scan high 36 49]
} -result {1 1}

test search-3 {an edge past the window is found through the image} -body {
    set scan [search [scan_of 60] 70 76 2]
    lassign [margin::bracket $scan low] good
    list [found $scan low 70 76] [found $scan high 70 76] [expr {$good < 39}]
} -result {1 1 1}

test search-4 {a failing trained code ends the search} -body {
    set scan [scan_of 60]
    dict set scan results [dict create 60 4]
    margin::next_codes $scan 3
} -result {}

test search-5 {the first round starts with the trained code} -body {
    lindex [margin::next_codes [scan_of 60] 3] 0
} -result 60

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------
test input-1 {a short delay table is refused} -body {
    set scan [scan_of 60]
    dict unset scan shift 127
    margin::require_scan $scan
} -returnCodes error -result {strobe delay table holds 127 codes, not 128}

test input-2 {a delay table that falls is refused} -body {
    set scan [scan_of 60]
    dict set scan shift 90 0.0
    margin::require_scan $scan
} -returnCodes error -match glob -result {strobe delay does not rise at code *}

test input-3 {a missing key is refused} -body {
    set scan [scan_of 60]
    dict unset scan coarse_ui
    margin::require_scan $scan
} -returnCodes error -result {scan has no coarse_ui}

cleanupTests
