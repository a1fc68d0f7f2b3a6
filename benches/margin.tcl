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
# The edges are bisected to a bracket of this many codes, at most
# max_runs transients a corner. Runs a round and the run limit can be
# set from the environment (MARGIN_JOBS, MARGIN_RUNS).
set resolution    2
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
# Each edge is bracketed by the outermost error-free code joined to the
# trained code and the nearest code with errors beyond it. Before a
# code beyond the window fails, the bracket's far end is the code just
# outside the window. Each round gives its points to the wider
# bracket first, splitting it evenly.
set results [dict create]

proc bracket {side} {
    global results trained lowest highest
    set step [expr {$side eq "low" ? -1 : 1}]
    set good $trained
    set code [expr {$trained + $step}]
    set bad [expr {$side eq "low" ? $lowest - 1 : $highest + 1}]
    while {$code != $bad} {
        if {[dict exists $results $code]} {
            if {[dict get $results $code errors] > 0} {
                set bad $code
                break
            }
            set good $code
        }
        incr code $step
    }
    list $good $bad
}

proc next_codes {count} {
    global results trained resolution
    if {![dict exists $results $trained]} {
        set chosen [list $trained]
        incr count -1
    } else {
        set chosen {}
    }
    if {[dict exists $results $trained] && [dict get $results $trained errors] > 0} {
        return {}
    }
    foreach side {low high} {
        lassign [bracket $side] good($side) bad($side)
        set split($side) 0
    }
    for {set k 0} {$k < $count} {incr k} {
        set best ""
        foreach side {low high} {
            set gap [expr {abs($bad($side) - $good($side)) / double($split($side) + 1)}]
            if {$gap > $resolution && ($best eq "" || $gap > $best_gap)} {
                set best $side
                set best_gap $gap
            }
        }
        if {$best eq ""} { break }
        incr split($best)
    }
    foreach side {low high} {
        set parts [expr {$split($side) + 1}]
        for {set k 1} {$k < $parts} {incr k} {
            set code [expr {$good($side) + int(round(($bad($side) - $good($side)) * $k / double($parts)))}]
            if {$code != $good($side) && $code != $bad($side) && $code ni $chosen} {
                lappend chosen $code
            }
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
    lassign [bracket $side] good bad
    set edge($side) $good
    set open($side) [expr {abs($bad - $good) > $resolution ? 1 : 0}]
    puts "${side}_error_free_code = $good"
    puts "${side}_first_error_code = $bad"
    puts [format "%s_edge_ui = %.4f" $side [expr {[dict get $shift $good] / $ui}]]
    puts "${side}_bracket_codes = [expr {abs($bad - $good)}]"
    puts "${side}_beyond_window = [expr {$bad == $lowest - 1 || $bad == $highest + 1 ? 1 : 0}]"
}
puts [format "error_free_range_ui = %.4f" \
    [expr {([dict get $shift $edge(high)] - [dict get $shift $edge(low)]) / $ui}]]
puts "unresolved_edges = [expr {$open(low) + $open(high)}]"
