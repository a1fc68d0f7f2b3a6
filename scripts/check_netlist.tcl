# ------------------------------------------------------------------
# check_netlist.tcl  Reject an empty or broken xschem netlist
# ------------------------------------------------------------------
# xschem exits 0 with a missing symbol or an unnamed pin, so the
# netlist itself is read before anything simulates it.

lassign $argv netlist schematic
set cell [file rootname [file tail $schematic]]

if {![file exists $netlist] || [file size $netlist] == 0} {
    puts stderr "$netlist: no netlist written for $schematic"
    exit 1
}

set handle [open $netlist]
set text [read $handle]
close $handle

set problems {}
if {![regexp -line "^\\.subckt $cell " $text]} {
    lappend problems "no .subckt $cell line"
}
if {![regexp -line {^\.ends} $text]} {
    lappend problems "no .ends line"
}
foreach pattern {{IS MISSING} {symbol not found} {\?\?}} {
    if {[regexp -nocase -line $pattern $text match]} {
        lappend problems "suspect line: $match"
    }
}

if {[llength $problems]} {
    puts stderr "$netlist: [join $problems {; }]"
    exit 1
}
