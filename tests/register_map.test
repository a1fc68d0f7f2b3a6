# ------------------------------------------------------------------
# register_map.test  Register document against the C header
# ------------------------------------------------------------------
package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $root scripts register_map.tcl]

set cases   [file join $here cases registers]
set workdir [file join $root build register_map_test]
file delete -force $workdir
file mkdir $workdir

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {name text} {
    global workdir
    set path [file join $workdir $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# The small header with one change: each pair of a string map
proc header_with {name changes} {
    global cases
    write_file $name [string map $changes [read_text [file join $cases map.h]]]
}

proc doc_with {name changes} {
    global cases
    write_file $name [string map $changes [read_text [file join $cases map.rst]]]
}

set small_doc    [file join $cases map.rst]
set small_header [file join $cases map.h]

# ------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------

test register_map-1 {the register document and the library header agree} -body {
    register_map::compare [file join $root doc registers.rst] [file join $root c hardix.h]
} -result {}

test register_map-2 {the document's map is read whole: every register and the trim range} -body {
    set doc [register_map::read_doc [file join $root doc registers.rst]]
    list [dict size [dict get $doc registers]] [format 0x%03X [dict get $doc registers TRIM8]] \
        [dict get $doc fields STATUS PHASE] [dict get $doc fields FLAGS BYTE1] \
        [dict get $doc fields PHASE_LIMIT1 RE_CENTRING] [dict get $doc fields BYTE WORD_ROTATION]
} -result {27 0x0A0 {4 3} {8 7} {16 12} {16 3}}

test register_map-3 {the small files agree} -body {
    register_map::compare $small_doc $small_header
} -result {}

# ------------------------------------------------------------------
# Mismatches
# ------------------------------------------------------------------

test register_map-4 {a field moved by one bit in a small header file} -body {
    register_map::compare $small_doc [file join $cases moved_field.h]
} -result {{STATUS.PHASE at bit 4, 3 wide in the document, at bit 5, 3 wide in the header}}

test register_map-5 {a register at another address} -body {
    register_map::compare $small_doc [header_with moved.h {0x018u 0x01Cu}]
} -result {{register ACK_LIMIT at 0x018 in the document, 0x01C in the header}}

test register_map-6 {a register under another name} -body {
    register_map::compare $small_doc [header_with renamed.h {REG_STATUS REG_STATE}]
} -result {{register STATUS at 0x008 missing from the header} {register STATE at 0x008 in the header only} {HARDIX_STATUS_BUSY belongs to no register} {HARDIX_STATUS_PHASE belongs to no register} {STATUS.BUSY at bit 0, 1 wide missing from the header} {STATUS.PHASE at bit 4, 3 wide missing from the header}}

test register_map-7 {a field one bit narrower} -body {
    register_map::compare $small_doc [header_with narrow.h {{PHASE_WIDTH      3} {PHASE_WIDTH      2}}]
} -result {{STATUS.PHASE at bit 4, 3 wide in the document, at bit 4, 2 wide in the header}}

test register_map-8 {a field given in a sentence, one bit wider in the header} -body {
    register_map::compare $small_doc [header_with wide.h {{WORDS_WIDTH   16} {WORDS_WIDTH   17}}]
} -result {{ACK_LIMIT.WORDS at bit 0, 17 wide in the header only} {ACK_LIMIT.(unnamed) at bit 0, 16 wide missing from the header}}

test register_map-9 {a field of the byte group moved in the document} -body {
    register_map::compare [doc_with ladder.rst {{bits 12:8} {bits 13:9}}] $small_header
} -result {{BYTE.LADDER_CODE at bit 9, 5 wide in the document, at bit 8, 5 wide in the header}}

test register_map-10 {a register of the document missing from the header} -body {
    register_map::compare $small_doc [header_with missing.h {"#define HARDIX_REG_BYTE1               0x044u" ""}]
} -result {{register BYTE1 at 0x044 missing from the header}}

test register_map-11 {a field of the document missing from the header} -body {
    register_map::compare $small_doc [header_with nobusy.h {
"#define HARDIX_STATUS_BUSY_SHIFT       0
#define HARDIX_STATUS_BUSY_WIDTH       1" ""}]
} -result {{STATUS.BUSY at bit 0, 1 wide missing from the header}}

test register_map-12 {a field in the header only} -body {
    register_map::compare $small_doc [header_with extra.h {
"#define HARDIX_STATUS_BUSY_SHIFT" "#define HARDIX_STATUS_DONE_SHIFT       1
#define HARDIX_STATUS_DONE_WIDTH       1
#define HARDIX_STATUS_BUSY_SHIFT"}]
} -result {{STATUS.DONE at bit 1, 1 wide in the header only}}

test register_map-13 {another identity} -body {
    register_map::compare $small_doc [header_with identity.h {0x48580002u 0x48580003u}]
} -result {{identity 0x48580002 in the document, 0x48580003 in the header}}

test register_map-13.1 {an identity missing from the header} -body {
    register_map::compare $small_doc [header_with noidentity.h {"#define HARDIX_IDENTITY" "#define HARDIX_IDENT"}]
} -result {{identity 0x48580002 missing from the header}}

# ------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------

test register_map-14 {a missing document fails} -body {
    register_map::compare [file join $workdir none.rst] $small_header
} -returnCodes error -match glob -result {register_map: cannot read *none.rst"}

test register_map-15 {a missing header fails} -body {
    register_map::compare $small_doc [file join $workdir none.h]
} -returnCodes error -match glob -result {register_map: cannot read *none.h"}

test register_map-16 {a document without its map table fails} -body {
    register_map::compare [doc_with nomap.rst {{list-table:: Register map} {list-table:: Registers}}] \
        $small_header
} -returnCodes error -match glob -result {*has no register map table}

test register_map-17 {garbled bits in a field table fail} -body {
    register_map::compare [doc_with garbled.rst {{   * - 6:4} {   * - 6-4}}] $small_header
} -returnCodes error -result {register_map: STATUS phase: bits "6-4" not understood}

test register_map-18 {a garbled map row fails} -body {
    register_map::compare [doc_with badrow.rst {{   * - 0x008} {   * - 0x0O8}}] $small_header
} -returnCodes error -match glob -result {register_map: *badrow.rst: map row "0x0O8 STATUS" not understood}

test register_map-19 {a header field without its width fails} -body {
    register_map::compare $small_doc [header_with nowidth.h {"#define HARDIX_STATUS_BUSY_WIDTH       1" ""}]
} -returnCodes error -match glob -result {*HARDIX_STATUS_BUSY lacks its shift or its width}

test register_map-20 {a header without registers fails} -body {
    register_map::compare $small_doc [write_file empty.h ""]
} -returnCodes error -match glob -result {*defines no register}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

test register_map-21 {the command exits 0 on agreement and 1 on a difference} -body {
    set script [file join $root scripts register_map.tcl]
    set good [catch {exec [info nameofexecutable] $script $small_doc $small_header} good_output]
    set bad [catch {exec [info nameofexecutable] $script $small_doc [file join $cases moved_field.h]} bad_output]
    list $good [lindex [split $good_output \n] end] $bad [string match *differences\ =\ 1* $bad_output]
} -result {0 {register map differences = 0} 1 1}

cleanupTests
