# ------------------------------------------------------------------
# register_map.tcl  Register map of the document against the C header
# ------------------------------------------------------------------
#
# tclsh scripts/register_map.tcl ?DOC? ?HEADER? prints every difference
# between the register map in doc/registers.rst and c/hardix.h, and
# exits 1 on a difference or an unreadable file.

namespace eval register_map {}

proc register_map::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "register_map: cannot read \"$path\""
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc register_map::identifier {words} {
    string trim [regsub -all {[^A-Z0-9]+} [string toupper $words] _] _
}

# "6:4" or "3" as {shift width}
proc register_map::bits {text where} {
    set text [string trim $text]
    if {[regexp {^(\d+):(\d+)$} $text -> high low] && $high > $low} {
        return [list $low [expr {$high - $low + 1}]]
    }
    if {[regexp {^\d+$} $text]} {
        return [list $text 1]
    }
    error "register_map: $where: bits \"$text\" not understood"
}

# ------------------------------------------------------------------
# Document
# ------------------------------------------------------------------
# Splits the text into list tables, each {title rows}, and the prose
# outside them as one line
proc register_map::tables {text proseName} {
    upvar 1 $proseName prose
    set prose ""
    set tables {}
    set title ""
    set rows {}
    set in_table 0
    foreach line [split $text \n] {
        if {[regexp {^\.\. list-table::\s*(.*)$} $line -> heading]} {
            if {$in_table} {lappend tables [list $title $rows]}
            set title [string trim $heading]
            set rows {}
            set in_table 1
            continue
        }
        if {$in_table} {
            if {[regexp {^   \* - (.*)$} $line -> cell]} {
                lappend rows [list [string trim $cell]]
                continue
            }
            if {[regexp {^     - (.*)$} $line -> cell] && [llength $rows]} {
                set row [lindex $rows end]
                lappend row [string trim $cell]
                lset rows end $row
                continue
            }
            if {[regexp {^       (\S.*)$} $line -> more] && [llength $rows]} {
                set row [lindex $rows end]
                lset row end "[lindex $row end] [string trim $more]"
                lset rows end $row
                continue
            }
            if {[regexp {^   :} $line] || [string trim $line] eq ""} continue
            lappend tables [list $title $rows]
            set in_table 0
        }
        append prose " " [string trim $line]
    }
    if {$in_table} {lappend tables [list $title $rows]}
    return $tables
}

# Returns a dict with keys registers (NAME -> offset), identity,
# fields (REGISTER -> FIELD -> {shift width}) and unnamed (REGISTER ->
# list of {shift width} given in prose without a field name)
proc register_map::read_doc {path} {
    set text [slurp $path]
    set registers [dict create]
    set fields [dict create]
    set unnamed [dict create]
    set identity ""
    set found 0

    foreach table [tables $text prose] {
        lassign $table title rows
        set rows [lrange $rows 1 end]
        switch -regexp -matchvar match -- $title {
            {^Register map$} {
                set found 1
                foreach row $rows {
                    lassign $row offset name access reset
                    if {[regexp {^(0x[0-9A-Fa-f]+) to (0x[0-9A-Fa-f]+)$} $offset -> first last] &&
                        [regexp {^([A-Z_]+)(\d+) to ([A-Z_]+)(\d+)$} $name -> stem low stem2 high]} {
                        if {$stem ne $stem2 || ($last - $first) != 4 * ($high - $low)} {
                            error "register_map: $path: range \"$name\" at \"$offset\" does not step by a word"
                        }
                        for {set k $low} {$k <= $high} {incr k} {
                            dict set registers $stem$k [expr {$first + 4 * ($k - $low)}]
                        }
                    } elseif {[regexp {^0x[0-9A-Fa-f]+$} $offset] && [regexp {^[A-Z][A-Z0-9_]*$} $name]} {
                        dict set registers $name [expr {$offset}]
                        if {$name eq "ID"} {
                            set identity [expr {[string map {_ {}} $reset]}]
                        }
                    } else {
                        error "register_map: $path: map row \"$offset $name\" not understood"
                    }
                }
            }
            {^([A-Z][A-Z0-9_]*) fields$} {
                set register [lindex $match 1]
                foreach row $rows {
                    lassign $row bits field
                    dict set fields $register [identifier $field] [bits $bits "$register $field"]
                }
            }
            {^Flags of one byte$} {
                foreach row $rows {
                    lassign $row bit name
                    dict set fields FLAGS [identifier $name] [bits $bit "FLAGS $name"]
                }
            }
            {^Phase limits$} {
                foreach row $rows {
                    lassign $row register bits phase
                    dict set fields $register [identifier $phase] [bits $bits "$register $phase"]
                }
            }
        }
    }
    if {!$found} {
        error "register_map: $path has no register map table"
    }

    # fields given in sentences
    foreach {whole register high low} [regexp -all -inline {\m([A-Z][A-Z0-9_]*) bits (\d+):(\d+)} $prose] {
        dict lappend unnamed $register [bits $high:$low $register]
    }
    if {[regexp {FLAGS holds ([^.]*)\.} $prose -> sentence]} {
        foreach {whole byte high low} [regexp -all -inline {byte (\d) in bits (\d+):(\d+)} $sentence] {
            dict set fields FLAGS BYTE$byte [bits $high:$low "FLAGS byte $byte"]
        }
    }
    if {[regexp {\m([A-Z]+)\d and \1\d hold ([^.]*)\.} $prose -> group sentence]} {
        foreach {whole name high low} [regexp -all -inline {the (\w+ \w+) in bits (\d+):(\d+)} $sentence] {
            dict set fields $group [identifier $name] [bits $high:$low "$group $name"]
        }
    }
    dict create registers $registers identity $identity fields $fields unnamed $unnamed
}

# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------
# Returns a dict with keys registers, identity and fields, in the
# document's shape, and orphans. A field belongs to the longest
# register or group name that starts its macro name.
proc register_map::read_header {path groups} {
    set text [slurp $path]
    set registers [dict create]
    set identity ""
    set shifts [dict create]
    set widths [dict create]
    foreach line [split $text \n] {
        if {[regexp {^#define\s+HARDIX_REG_(\w+)\s+(0x[0-9A-Fa-f]+)u?\s*$} $line -> name value]} {
            dict set registers $name [expr {$value}]
        } elseif {[regexp {^#define\s+HARDIX_IDENTITY\s+(0x[0-9A-Fa-f]+)u?\s*$} $line -> value]} {
            set identity [expr {$value}]
        } elseif {[regexp {^#define\s+HARDIX_(\w+)_SHIFT\s+(\d+)\s*$} $line -> name value]} {
            dict set shifts $name $value
        } elseif {[regexp {^#define\s+HARDIX_(\w+)_WIDTH\s+(\d+)\s*$} $line -> name value]} {
            dict set widths $name $value
        }
    }
    if {[dict size $registers] == 0} {
        error "register_map: $path defines no register"
    }

    set owners [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} \
        [concat [dict keys $registers] $groups]]
    set fields [dict create]
    set orphans {}
    foreach name [lsort -unique [concat [dict keys $shifts] [dict keys $widths]]] {
        if {![dict exists $shifts $name] || ![dict exists $widths $name]} {
            error "register_map: $path: HARDIX_$name lacks its shift or its width"
        }
        set owner ""
        foreach register $owners {
            if {[string first ${register}_ $name] == 0} {
                set owner $register
                break
            }
        }
        if {$owner eq ""} {
            lappend orphans HARDIX_$name
            continue
        }
        set field [string range $name [string length ${owner}_] end]
        dict set fields $owner $field [list [dict get $shifts $name] [dict get $widths $name]]
    }
    dict create registers $registers identity $identity fields $fields orphans $orphans
}

# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------
proc register_map::field_text {register field place} {
    lassign $place shift width
    return "$register.$field at bit $shift, $width wide"
}

# Returns the list of differences, empty when both agree
proc register_map::compare {doc_path header_path} {
    set doc [read_doc $doc_path]
    set groups {}
    foreach register [dict keys [dict get $doc fields]] {
        if {![dict exists $doc registers $register]} {lappend groups $register}
    }
    set header [read_header $header_path $groups]
    set differences {}

    # registers
    dict for {name offset} [dict get $doc registers] {
        if {![dict exists $header registers $name]} {
            lappend differences [format "register %s at 0x%03X missing from the header" $name $offset]
        } elseif {[dict get $header registers $name] != $offset} {
            lappend differences [format "register %s at 0x%03X in the document, 0x%03X in the header" \
                $name $offset [dict get $header registers $name]]
        }
    }
    dict for {name offset} [dict get $header registers] {
        if {![dict exists $doc registers $name]} {
            lappend differences [format "register %s at 0x%03X in the header only" $name $offset]
        }
    }
    foreach orphan [dict get $header orphans] {
        lappend differences "$orphan belongs to no register"
    }
    set identity [dict get $doc identity]
    if {$identity ne "" && [dict get $header identity] eq ""} {
        lappend differences [format "identity 0x%08X missing from the header" $identity]
    } elseif {$identity ne "" && $identity != [dict get $header identity]} {
        lappend differences [format "identity 0x%08X in the document, 0x%08X in the header" \
            $identity [dict get $header identity]]
    }

    # named fields
    dict for {register named} [dict get $doc fields] {
        dict for {field place} $named {
            if {![dict exists $header fields $register $field]} {
                lappend differences "[field_text $register $field $place] missing from the header"
            } elseif {[set other [dict get $header fields $register $field]] ne $place} {
                lappend differences [format "%s.%s at bit %d, %d wide in the document, at bit %d, %d wide in the header" \
                    $register $field {*}$place {*}$other]
            }
        }
    }

    # fields of the header, against a named field or one given in a
    # sentence at the same place
    dict for {register named} [dict get $header fields] {
        dict for {field place} $named {
            if {[dict exists $doc fields $register $field]} continue
            set unnamed {}
            if {[dict exists $doc unnamed $register]} {
                set unnamed [dict get $doc unnamed $register]
            }
            if {[lsearch -exact $unnamed $place] < 0} {
                lappend differences "[field_text $register $field $place] in the header only"
            }
        }
    }
    dict for {register places} [dict get $doc unnamed] {
        foreach place $places {
            set matched 0
            if {[dict exists $header fields $register]} {
                dict for {field other} [dict get $header fields $register] {
                    if {$other eq $place} {set matched 1}
                }
            }
            if {!$matched} {
                lappend differences "[field_text $register (unnamed) $place] missing from the header"
            }
        }
    }
    return $differences
}

# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set doc [file join $root doc registers.rst]
    set header [file join $root c hardix.h]
    if {[llength $argv] >= 1} {set doc [lindex $argv 0]}
    if {[llength $argv] >= 2} {set header [lindex $argv 1]}
    if {[catch {register_map::compare $doc $header} differences]} {
        puts stderr $differences
        exit 1
    }
    foreach difference $differences {
        puts $difference
    }
    puts "register map differences = [llength $differences]"
    exit [expr {[llength $differences] > 0}]
}
