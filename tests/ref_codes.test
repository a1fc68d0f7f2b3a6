# ------------------------------------------------------------------
# ref_codes.test  Trained reference codes of the bench decks
# ------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ref_codes.tcl]

set workdir [file join $root build ref_codes_test]
file delete -force $workdir
file mkdir $workdir

proc write_file {name text} {
    global workdir
    set path [file join $workdir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

test ref_codes-1 {corners of the specification in their order, with supply and temperature} -body {
    ref_codes::corners [file join $root signoff hardix.limits.toml]
} -result {typ {1.20 25} slow_hot {1.14 125} slow_cold {1.14 -40} fast_cold {1.26 -40}}

test ref_codes-2 {a corner without a temperature is refused} -body {
    ref_codes::corners [write_file no_temp.toml {
[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.20
temp    = 25

[[corner]]
name    = "slow_hot"
vdd     = 1.14

[[spec]]
name = "x"
}]
} -returnCodes error -match glob -result {*corner in * has no temp}

test ref_codes-3 {a garbled supply is refused} -body {
    ref_codes::corners [write_file bad_vdd.toml {
[[corner]]
name    = "typ"
vdd     = 1.2.0
temp    = 25
}]
} -returnCodes error -result {ref_codes: corner typ has vdd "1.2.0"}

test ref_codes-4 {a file without corners is refused} -body {
    ref_codes::corners [write_file no_corners.toml {
[[spec]]
name = "x"
}]
} -returnCodes error -match glob -result {ref_codes: no corners in *}

# ------------------------------------------------------------------
# Training and the committed file
# ------------------------------------------------------------------

test ref_codes-5 {a missing table is refused} -body {
    ref_codes::trained [file join $root build logic harness] \
        [file join $workdir nowhere.table] $workdir
} -returnCodes error -match glob -result {ref_codes: no *}

test ref_codes-6 {the committed codes are those the logic trains on the committed tables} -body {
    set corners [ref_codes::corners [file join $root signoff hardix.limits.toml]]
    set codes [dict create]
    dict for {name point} $corners {
        set table [file join $root tests cases tables $name.table]
        dict set codes $name [ref_codes::trained [file join $root build logic harness] $table $workdir]
    }
    set handle [open [file join $root benches ref_codes.spice]]
    set committed [read $handle]
    close $handle
    list [dict keys $codes] [expr {[ref_codes::text $corners $codes] eq $committed}]
} -result {{typ slow_hot slow_cold fast_cold} 1}

cleanupTests
