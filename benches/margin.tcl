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
package require hardix_margin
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
# With -recount FOLDER VDD CORNER the table and figures are made again
# from a run's folder, counting each finished code's waveform, for a
# run that was stopped between its rounds.
set recount ""
if {[lindex $argv 0] eq "-recount"} {
    if {[llength $argv] != 4} {
        puts stderr "margin: usage: margin.tcl -recount FOLDER VDD CORNER"
        exit 2
    }
    lassign [lrange $argv 1 end] recount vdd corner
}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "margin: $name is not set; run through signoff"
        exit 2
    }
    return $::env($name)
}

if {$recount eq ""} {
    set header   [need SIGNOFF_HEADER]
    set netlist  [need SIGNOFF_NETLIST]
    set topdir   [need SIGNOFF_DIR]
    set vdd      [need SIGNOFF_VDD]
    set corner   [need SIGNOFF_CORNER]
    file mkdir $topdir
} else {
    set topdir [file normalize $recount]
}

proc fail {message} {
    puts stderr "margin: $message"
    exit 1
}

# ------------------------------------------------------------------
# Model, logic and the model's bathtub
# ------------------------------------------------------------------
if {$recount eq ""} {
    if {[catch {model::run -training} model]} {
        fail "model bench steps failed: $model"
    }
    set tables [dict get $model tables]
    set characterisation [dict get $model characterisation]
} else {
    set tables [file join $topdir tables]
    set characterisation [file join $topdir blocks characterisation.json]
}
set codes_file [file join $tables $corner.codes]
if {[catch {lane::read_codes $codes_file} codes]} {
    fail $codes
}

set trained     [dict get $codes strobe $byte]
set swap        [dict get $codes swap $byte]
set vref_code   [dict get $codes vref $byte]
set trim_r      [dict get $codes trim "$byte $victim_wire r"]
set trim_f      [dict get $codes trim "$byte $victim_wire f"]

set bathtub_file [file join $topdir bathtub.txt]
if {[catch {model::python bathtub --characterisation $characterisation \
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

set scan [dict create trained $trained shift $shift ui $ui window_ui 0.5 coarse_ui $coarse_ui \
              resolution $resolution results [dict create]]
if {[catch {margin::require_scan $scan} message]} {
    fail $message
}
lassign [margin::window $scan] lowest highest

model::spiceinit $topdir
puts stderr "margin: $corner, trained strobe code $trained, swap $swap, vref code $vref_code,\
    trims $trim_r and $trim_f, codes $lowest to $highest scanned"

# ------------------------------------------------------------------
# Search
# ------------------------------------------------------------------
# Each side steps out from the trained code by a quarter UI until a
# code fails, then bisects between the outermost error-free code and
# that code. A bisection over a wider span could land past a narrow
# closed band in the next bit's eye, so the coarse step is kept below
# the band's expected width. The eye repeats every UI, so a code one
# UI short of the other side's first failing code fails too and ends
# a side's coarse steps when it is nearer. A side with no failing
# code stops at the window's end.
set points [dict create]

proc write_scan {} {
    global topdir corner trained swap vref_code trim_r trim_f points shift ui recount
    set table "# generated by benches/margin.tcl (make margin), corner $corner\n"
    if {$recount ne ""} {
        append table "# recounted by margin.tcl -recount from the finished codes' waveforms\n"
    }
    append table "# trained strobe code $trained, swap $swap, vref code $vref_code, trims $trim_r and $trim_f\n"
    append table "# code  delay_from_trained_ps  delay_from_trained_ui  errors  bits  cpu_s\n"
    foreach code [lsort -integer [dict keys $points]] {
        set delay [dict get $shift $code]
        append table [format "%4d  %9.2f  %8.4f  %4d  %4d  %s\n" $code [expr {$delay * 1e12}] \
            [expr {$delay / $ui}] [dict get $points $code errors] [dict get $points $code bits] \
            [dict get $points $code cpu_s]]
    }
    write_file [file join $topdir margin_scan.txt] $table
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

if {$recount eq ""} {
    set total_bits [expr {$settle_bits + $compare_bits + $tail_bits}]
    set runs 0
    set failures {}
    while {$runs < $max_runs} {
        set round [lrange [margin::next_codes $scan $jobs] 0 [expr {min($jobs, $max_runs - $runs) - 1}]]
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
            dict set points $code $point
            dict set scan results $code [dict get $point errors]
            puts stderr [format "margin:   code %d, %d errors in %d bits, %s s CPU" $code \
                [dict get $point errors] [dict get $point bits] [dict get $point cpu_s]]
        }
        incr runs [llength $round]
        write_scan
        puts stderr [format "margin:   round of %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
        if {[llength $failures] > 0} {
            fail "lane transient failed at codes [join $failures {, }]"
        }
    }
} else {
    # CPU seconds of each finished code from the run's own log, whose
    # error counts must agree with the recount
    set logged [dict create]
    set log_path [file join $topdir command.log]
    if {[file exists $log_path]} {
        set handle [open $log_path]
        foreach line [split [read $handle] \n] {
            if {[regexp {^margin:\s+code (\d+), (\d+) errors in (\d+) bits, (\S+) s CPU$} $line -> code errors bits cpu]} {
                dict set logged $code [dict create errors $errors bits $bits cpu_s $cpu]
            }
        }
        close $handle
    }

    # waveforms of the finished codes; a code stopped mid-run left none
    foreach folder [lsort [glob -nocomplain -type d -directory $topdir code_*]] {
        set code [string range [file tail $folder] 5 end]
        set wave [file join $folder prbs.wave.txt]
        if {![file exists $wave]} {
            puts stderr "margin: code $code has no waveform, left out as unfinished"
            continue
        }
        if {[catch {measure::read_table $wave} table] || [catch {received_errors $table} received]} {
            fail "code $code: [expr {[info exists received] ? $received : $table}]"
        }
        set count [dict get $received count]
        set cpu unknown
        if {[dict exists $logged $code]} {
            foreach key {errors bits} {
                if {[dict get $logged $code $key] != [dict get $count $key]} {
                    fail "code $code: $key [dict get $count $key] recounted, [dict get $logged $code $key] in the log"
                }
            }
            set cpu [dict get $logged $code cpu_s]
        }
        dict set points $code [dict create errors [dict get $count errors] bits [dict get $count bits] cpu_s $cpu]
        dict set scan results $code [dict get $count errors]
        unset received
    }
    write_scan
}

# ------------------------------------------------------------------
# Results
# ------------------------------------------------------------------
if {![dict exists $points $trained]} {
    fail "the trained code was not run"
}

puts "trained_code = $trained"
puts "swap = $swap"
puts "vref_code = $vref_code"
puts "trim_r = $trim_r"
puts "trim_f = $trim_f"
puts "scan_low_code = $lowest"
puts "scan_high_code = $highest"
puts "runs = [dict size $points]"
puts "bits_per_point = $compare_bits"
puts "trained_errors = [dict get $points $trained errors]"
foreach {name value} $bathtub {
    puts "$name = $value"
}
if {[dict get $points $trained errors] > 0} {
    puts "error_free_range_ui = 0"
    exit 0
}

foreach side {low high} {
    lassign [margin::bracket $scan $side] good bad how
    set edge($side) $good
    set open($side) [expr {$bad eq "" || abs($bad - $good) > $resolution ? 1 : 0}]
    puts "${side}_error_free_code = $good"
    puts [format "%s_edge_ui = %.4f" $side [expr {[dict get $shift $good] / $ui}]]
    puts "${side}_edge_open = $open($side)"
    if {$bad ne ""} {
        puts "${side}_first_error_code = $bad"
        puts "${side}_first_error_tested = [expr {$how eq "tested" ? 1 : 0}]"
        puts stderr "margin: $side edge between codes $good and $bad, the failing code $how"
    } elseif {$good == ($side eq "low" ? $lowest : $highest)} {
        puts stderr "margin: $side side error-free to the end of the window"
    } else {
        puts stderr "margin: no failing code run on the $side side"
    }
}
puts [format "error_free_range_ui = %.4f" \
    [expr {([dict get $shift $edge(high)] - [dict get $shift $edge(low)]) / $ui}]]
puts "unresolved_edges = [expr {$open(low) + $open(high)}]"
