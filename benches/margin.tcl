# ------------------------------------------------------------------
# margin.tcl  Strobe margin scan of the transistor lane
# ------------------------------------------------------------------
# Run by signoff through benches/margin.toml. The model bench's steps
# and the training run once; each strobe code tried is then one lane
# transient on the trained swap, reference and trim codes. The two
# edges of the error-free range are bisected within one UI of strobe
# delay about the trained code.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require hardix_measure
package require hardix_lane
source [file join $root benches model.tcl]
source [file join $root benches lane_deck.tcl]

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
# The edges are bisected to a bracket of this many codes after coarse
# steps of a quarter UI, at most max_runs transients a corner. Runs a round and the run limit can be
# set from the environment (MARGIN_JOBS, MARGIN_RUNS).
set resolution    2
set coarse_ui     0.25
set max_runs      8
set jobs          1
if {[info exists ::env(MARGIN_JOBS)]} { set jobs $::env(MARGIN_JOBS) }
if {[info exists ::env(MARGIN_RUNS)]} { set max_runs $::env(MARGIN_RUNS) }
foreach name {jobs max_runs} {
    if {![string is integer -strict [set $name]] || [set $name] < 1} {
        puts stderr "margin: $name must be a positive whole number, not '[set $name]'"
        exit 2
    }
}

set saves {v(clk300_rx) v(w0) v(w1) v(w2) v(w3)}

# ------------------------------------------------------------------
# One lane transient, in a child process
# ------------------------------------------------------------------
# The parent starts one child a code so that a round runs side by
# side. The child prints its errors, bits and CPU seconds.
if {[lindex $argv 0] eq "-point"} {
    lassign [lrange $argv 1 end] deck vdd
    if {[catch {model::run_ngspice $deck} cpu]} {
        puts stderr "margin: $cpu"
        exit 1
    }
    set folder [file dirname $deck]
    if {[catch {measure::read_table [file join $folder prbs.wave.txt]} table]
            || [catch {received_errors $table} received]} {
        puts stderr "margin: [expr {[info exists received] ? $received : $table}]"
        exit 1
    }
    set count [dict get $received count]
    puts "errors = [dict get $count errors]"
    puts "bits = [dict get $count bits]"
    puts "cpu_s = [expr {$cpu eq "" ? "unknown" : $cpu}]"
    exit 0
}

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "margin: $name is not set; run through signoff"
        exit 2
    }
    return $::env($name)
}

set header   [need SIGNOFF_HEADER]
set netlist  [need SIGNOFF_NETLIST]
set topdir   [need SIGNOFF_DIR]
set vdd      [need SIGNOFF_VDD]
set corner   [need SIGNOFF_CORNER]

file mkdir $topdir

proc fail {message} {
    puts stderr "margin: $message"
    exit 1
}

# ------------------------------------------------------------------
# Model, logic and the model's bathtub
# ------------------------------------------------------------------
if {[catch {model::run -training} model]} {
    fail "model bench steps failed: $model"
}
set codes_file [file join [dict get $model tables] $corner.codes]
if {[catch {lane::read_codes $codes_file} codes]} {
    fail $codes
}

set trained     [dict get $codes strobe $byte]
set swap        [dict get $codes swap $byte]
set vref_code   [dict get $codes vref $byte]
set trim_r      [dict get $codes trim "$byte $victim_wire r"]
set trim_f      [dict get $codes trim "$byte $victim_wire f"]

set bathtub_file [file join $topdir bathtub.txt]
if {[catch {model::python bathtub --characterisation [dict get $model characterisation] \
        --vref-code $vref_code --strobe-code $trained --swap $swap --out $bathtub_file} output]
        || [catch {model::figures_of $output} bathtub]} {
    fail "model bathtub failed: $output"
}

# strobe delay of every code from the trained code, the delay line's
# table at this corner
set shift [dict create]
set handle [open $bathtub_file]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> code delay_ps rate]} {
        dict set shift $code [expr {$delay_ps * 1e-12}]
    } elseif {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
        close $handle
        fail "unreadable bathtub line: $line"
    }
}
close $handle
if {[dict size $shift] != 128} {
    fail "bathtub table holds [dict size $shift] codes, not 128"
}

# scanned codes: within half a UI of strobe delay either side
set lowest $trained
while {$lowest > 0 && -[dict get $shift [expr {$lowest - 1}]] <= $ui / 2} { incr lowest -1 }
set highest $trained
while {$highest < 127 && [dict get $shift [expr {$highest + 1}]] <= $ui / 2} { incr highest }

model::spiceinit $topdir
puts stderr "margin: $corner, trained strobe code $trained, swap $swap, vref code $vref_code,\
    trims $trim_r and $trim_f, codes $lowest to $highest scanned"

# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
# Each side steps out from the trained code by coarse codes until a
# code fails, then bisects between the outermost error-free code and
# that code. A bisection over a wider span could land past a narrow
# closed band in the next bit's eye, so the coarse step is kept below
# the band's expected width. The eye repeats every UI, so a code one
# UI short of the other side's first failing code fails too and ends
# a side's coarse steps when it is nearer. A side with no failing
# code stops at the window's end.
set results [dict create]

proc tested_bracket {side} {
    global results trained
    set step [expr {$side eq "low" ? -1 : 1}]
    set good $trained
    set bad ""
    foreach code [lsort -integer [dict keys $results]] {
        if {$step * ($code - $trained) <= 0} { continue }
        if {[dict get $results $code errors] > 0} {
            if {$bad eq "" || $step * ($code - $bad) < 0} { set bad $code }
        }
    }
    foreach code [lsort -integer [dict keys $results]] {
        if {$step * ($code - $trained) > 0 && [dict get $results $code errors] == 0
                && ($bad eq "" || $step * ($code - $bad) < 0) && $step * ($code - $good) > 0} {
            set good $code
        }
    }
    list $good $bad
}

# code whose strobe delay from the trained code is nearest to delay,
# or a code just outside 0 to 127
proc code_at {delay} {
    global shift
    if {$delay < [dict get $shift 0]} { return -1 }
    if {$delay > [dict get $shift 127]} { return 128 }
    set best 0
    dict for {code value} $shift {
        if {abs($value - $delay) < abs([dict get $shift $best] - $delay)} { set best $code }
    }
    return $best
}

# good, bad and how bad was found: tested, one UI from a tested code,
# or none when the side is error-free to the window's end
proc bracket {side} {
    global shift ui
    lassign [tested_bracket $side] good bad
    set how [expr {$bad eq "" ? "none" : "tested"}]
    set other [expr {$side eq "low" ? "high" : "low"}]
    lassign [tested_bracket $other] -> other_bad
    if {$other_bad ne ""} {
        set sign [expr {$side eq "low" ? -1 : 1}]
        set image [code_at [expr {[dict get $shift $other_bad] + $sign * $ui}]]
        if {$sign * ($image - $good) > 0 && ($bad eq "" || $sign * ($image - $bad) < 0)} {
            set bad $image
            set how "one UI from code $other_bad"
        }
    }
    list $good $bad $how
}

# codes a side would run next, best first
proc side_codes {side count} {
    global coarse resolution lowest highest
    lassign [bracket $side] good bad how
    set sign [expr {$side eq "low" ? -1 : 1}]
    set coarse [dict get $::coarse_codes $side]
    set end [expr {$side eq "low" ? $lowest : $highest}]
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

proc next_codes {count} {
    global results trained
    set chosen {}
    if {![dict exists $results $trained]} {
        lappend chosen $trained
        incr count -1
    } elseif {[dict get $results $trained errors] > 0} {
        return {}
    }
    # share the round between the sides, one code at a time, to the
    # side with fewer codes run so far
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
            if {[llength [side_codes $side [expr {$have + 1}]]] > $have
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
            lappend chosen {*}[side_codes $side [dict get $share $side]]
        }
    }
    return $chosen
}

proc start_point {code} {
    global root header netlist topdir workdir strobe_code total_bits saves vdd
    set workdir [file join $topdir code_$code]
    file mkdir $workdir
    model::spiceinit $workdir
    set strobe_code $code
    set deck [write_deck prbs $total_bits $saves]
    open |[list tclsh [file join $root benches margin.tcl] -point $deck $vdd 2>@1] r
}

# coarse step of each side in codes, at least one
set coarse_codes [dict create \
    low  [expr {max(1, $trained - [code_at [expr {-$coarse_ui * $ui}]])}] \
    high [expr {max(1, [code_at [expr {$coarse_ui * $ui}]] - $trained)}]]

set total_bits [expr {$settle_bits + $compare_bits + $tail_bits}]
set runs 0
set failures {}
while {$runs < $max_runs} {
    set round [lrange [next_codes $jobs] 0 [expr {min($jobs, $max_runs - $runs) - 1}]]
    if {[llength $round] == 0} { break }
    puts stderr "margin:   codes [join $round {, }]"
    set started [clock milliseconds]
    set pipes {}
    foreach code $round {
        lappend pipes $code [start_point $code]
    }
    foreach {code pipe} $pipes {
        set text [read $pipe]
        if {[catch {close $pipe} message] || [catch {model::figures_of $text} point]} {
            lappend failures $code
            puts stderr "margin:   code $code failed: [string trim $text]"
            continue
        }
        dict set results $code $point
        puts stderr [format "margin:   code %d, %d errors in %d bits, %s s CPU" $code \
            [dict get $point errors] [dict get $point bits] [dict get $point cpu_s]]
    }
    incr runs [llength $round]
    puts stderr [format "margin:   round of %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {[llength $failures] > 0} {
        fail "lane transient failed at codes [join $failures {, }]"
    }
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------
if {![dict exists $results $trained]} {
    fail "the trained code was not run"
}
set table "# generated by benches/margin.tcl (make margin), corner $corner\n"
append table "# trained strobe code $trained, swap $swap, vref code $vref_code, trims $trim_r and $trim_f\n"
append table "# code  delay_from_trained_ps  delay_from_trained_ui  errors  bits  cpu_s\n"
foreach code [lsort -integer [dict keys $results]] {
    set delay [dict get $shift $code]
    append table [format "%4d  %9.2f  %8.4f  %4d  %4d  %s\n" $code [expr {$delay * 1e12}] \
        [expr {$delay / $ui}] [dict get $results $code errors] [dict get $results $code bits] \
        [dict get $results $code cpu_s]]
}
write_file [file join $topdir margin_scan.txt] $table

puts "trained_code = $trained"
puts "swap = $swap"
puts "vref_code = $vref_code"
puts "trim_r = $trim_r"
puts "trim_f = $trim_f"
puts "scan_low_code = $lowest"
puts "scan_high_code = $highest"
puts "runs = [dict size $results]"
puts "bits_per_point = $compare_bits"
puts "trained_errors = [dict get $results $trained errors]"
foreach {name value} $bathtub {
    puts "$name = $value"
}
if {[dict get $results $trained errors] > 0} {
    puts "error_free_range_ui = 0"
    exit 0
}

foreach side {low high} {
    lassign [bracket $side] good bad how
    set edge($side) $good
    set open($side) [expr {$bad eq "" || abs($bad - $good) > $resolution ? 1 : 0}]
    puts "${side}_error_free_code = $good"
    puts [format "%s_edge_ui = %.4f" $side [expr {[dict get $shift $good] / $ui}]]
    puts "${side}_edge_open = $open($side)"
    if {$bad ne ""} {
        puts "${side}_first_error_code = $bad"
        puts "${side}_first_error_tested = [expr {$how eq "tested" ? 1 : 0}]"
        puts stderr "margin: $side edge between codes $good and $bad, the failing code $how"
    } else {
        puts stderr "margin: $side side error-free to the end of the window"
    }
}
puts [format "error_free_range_ui = %.4f" \
    [expr {([dict get $shift $edge(high)] - [dict get $shift $edge(low)]) / $ui}]]
puts "unresolved_edges = [expr {$open(low) + $open(high)}]"
