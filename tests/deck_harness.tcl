# ------------------------------------------------------------------
# deck_harness.tcl  Run a bench deck on behavioural stand-ins
# ------------------------------------------------------------------
#
# A bench deck's measures are tested by running the deck unchanged,
# with its circuit replaced by behavioural subcircuits whose timing or
# threshold is known. Only the deck's composite includes are dropped;
# every line of its own is kept.

package require Tcl 8.6

namespace eval deck {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# ------------------------------------------------------------------
# Run one deck
# ------------------------------------------------------------------
# name    run folder under build/deck_tests
# deck    bench deck, relative to the project root
# stubs   SPICE text of the stand-ins (subcircuits and models)
# options -keep {spice/x.spice ...}  composites to keep
#         -vdd 1.2  -temp 25
# Returns a dict: status (ngspice exit code), figures (name -> value,
# from "name = number" lines), log (stdout and stderr), errors (count
# of ngspice error lines).
proc deck::run {name deck stubs args} {
    variable root
    variable number

    set options [dict merge {-keep {} -vdd 1.2 -temp 25} $args]
    set path [file join $root $deck]
    if {![file exists $path]} {
        error "$deck: no such deck"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # deck body without its title line and dropped includes
    set body {}
    set dropped 0
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            if {$file in [dict get $options -keep]} {
                lappend body ".include [file join $root $file]"
            } else {
                incr dropped
            }
            continue
        }
        lappend body $line
    }

    set directory [file join $root build deck_tests $name]
    file delete -force $directory
    file mkdir $directory

    set stub_path [file join $directory stubs.spice]
    set channel [open $stub_path w]
    puts $channel $stubs
    close $channel

    set deck_path [file join $directory run.sp]
    set channel [open $deck_path w]
    puts $channel "* deck test $name of $deck"
    puts $channel ".param vdd=[dict get $options -vdd]"
    puts $channel ".temp [dict get $options -temp]"
    puts $channel ".include $stub_path"
    puts $channel [join $body \n]
    close $channel

    # no .spiceinit in the folder, so no kit models are loaded
    set status [catch {
        exec -ignorestderr sh -c "cd [list $directory] && ngspice -b run.sp" 2>@1
    } log options_out]
    set code 0
    if {$status} {
        set error_code [dict get $options_out -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS"} {
            set code [lindex $error_code 2]
        } else {
            error "ngspice did not run: $log"
        }
    }

    set channel [open [file join $directory run.log] w]
    puts $channel $log
    close $channel

    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)\\s*\$" $line -> key value]} {
            dict set figures $key $value
        }
    }
    set errors [regexp -all -line {^\s*Error} $log]
    dict create status $code figures $figures log $log dropped $dropped errors $errors
}

# Figure of a run, or an error naming the run's folder
proc deck::figure {result key} {
    set figures [dict get $result figures]
    if {![dict exists $figures $key]} {
        error "no figure $key (status [dict get $result status])"
    }
    dict get $figures $key
}

# True when the deck stopped with an error: non-zero exit, or a figure
# printed as 'failed'
proc deck::failed {result} {
    expr {[dict get $result status] != 0
          || [regexp -line {^\s*\w+\s*=\s*failed\s*$} [dict get $result log]]}
}
