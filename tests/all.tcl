# ------------------------------------------------------------------
# all.tcl  Run every tests/*.test file and total the results
# ------------------------------------------------------------------

set directory [file dirname [file normalize [info script]]]
set passed  0
set failed  0
set skipped 0
set broken  {}
set pattern {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)}

set files [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts "no test files in $directory"
    exit 1
}

# Each file runs in its own tclsh, so a file that dies before its
# summary line is reported instead of ending the whole run.
foreach path $files {
    set name [file tail $path]
    set pipe [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
    set output [read $pipe]
    set status [catch {close $pipe}]
    puts -nonewline $output

    if {$status || ![regexp $pattern $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed  $pass
    incr failed  $fail
    incr skipped $skip
}

if {[llength $broken]} {
    puts "test files that did not finish: [join $broken {, }]"
}
set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0 || [llength $broken] > 0}]
