# ------------------------------------------------------------------
# report.tcl  Reader of the flow's final reports
# ------------------------------------------------------------------

namespace eval flow_report {}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc flow_report::number {text where} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || [string match -nocase *inf* $text]} {
        error "$where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

proc flow_report::count {text where} {
    if {![string is digit -strict $text]} {
        error "$where: '$text' is not a count"
    }
    return [scan $text %d]
}

# ------------------------------------------------------------------
# Corner slacks, unrouted nets, antennas, area
# ------------------------------------------------------------------
# Slacks beyond a microsecond mean that a corner had no constrained
# path, which OpenSTA prints as its infinity.
proc flow_report::read_final {path corners} {
    set result [dict create]
    set corner ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set where "[file tail $path] line $number"
        if {[llength $line] != 2} {
            error "$where: '$line' is not a name and a value"
        }
        lassign $line name value
        switch -- $name {
            corner {
                set corner $value
                if {[dict exists $result slack $corner]} {
                    error "$where: corner $corner repeated"
                }
                dict set result slack $corner {}
            }
            setup - hold {
                if {$corner eq ""} {
                    error "$where: $name slack before any corner"
                }
                if {[dict exists $result slack $corner $name]} {
                    error "$where: $name slack repeated at corner $corner"
                }
                set slack [number $value $where]
                if {abs($slack) > 1e3} {
                    error "$where: $name slack $slack ns at corner $corner, no constrained path"
                }
                dict set result slack $corner $name $slack
            }
            unrouted_nets - antenna_violations - cells {
                dict set result $name [count $value $where]
            }
            die_area_um2 - core_area_um2 - cell_area_um2 {
                dict set result $name [number $value $where]
            }
            default {
                error "$where: unknown line '$line'"
            }
        }
    }
    foreach corner $corners {
        foreach kind {setup hold} {
            if {![dict exists $result slack $corner $kind]} {
                error "[file tail $path]: no $kind slack at corner $corner"
            }
        }
    }
    foreach name {unrouted_nets antenna_violations cells die_area_um2 core_area_um2 cell_area_um2} {
        if {![dict exists $result $name]} {
            error "[file tail $path]: no $name"
        }
    }
    return $result
}

# worst slack of one kind over the corners
proc flow_report::worst {final kind corners} {
    set worst ""
    foreach corner $corners {
        set slack [dict get $final slack $corner $kind]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {$worst eq ""} {
        error "no corners to take the worst $kind slack of"
    }
    return $worst
}

# ------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------
# Markers in the router's DRC report, which it must agree with the
# count that the router logged after its last pass.
proc flow_report::drc_markers {report_path log_path} {
    set markers 0
    foreach line [split [read_text $report_path] \n] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr markers
        }
    }

    set logged ""
    foreach line [split [read_text $log_path] \n] {
        if {[regexp {Number of violations = (\S+)} $line -> value]} {
            set logged $value
        }
    }
    if {$logged eq ""} {
        error "[file tail $log_path]: no count of routing violations"
    }
    set logged [count [string trimright $logged .] [file tail $log_path]]
    if {$logged != $markers} {
        error "[file tail $report_path] holds $markers markers, the router logged $logged"
    }
    return $markers
}

# ------------------------------------------------------------------
# Derate in the constraints that the final stage read
# ------------------------------------------------------------------
proc flow_report::check_derate {sdc_path early late} {
    set found [dict create]
    foreach line [split [read_text $sdc_path] \n] {
        if {![string match "set_timing_derate *" [string trim $line]]} {
            continue
        }
        set words [string trim $line]
        foreach side {early late} {
            if {[lsearch -exact $words -$side] >= 0} {
                dict set found $side [lindex $words end]
            }
        }
    }
    foreach side {early late} expected [list $early $late] {
        if {![dict exists $found $side]} {
            error "[file tail $sdc_path]: no -$side derate"
        }
        set value [number [dict get $found $side] [file tail $sdc_path]]
        if {abs($value - $expected) > 1e-6} {
            error "[file tail $sdc_path]: -$side derate $value, not $expected"
        }
    }
}

# ------------------------------------------------------------------
# CPU time of the flow's steps
# ------------------------------------------------------------------
# Every step's log ends with the flow's own time line.
proc flow_report::cpu_seconds {paths} {
    if {[llength $paths] == 0} {
        error "no step logs to total the CPU time of"
    }
    set total 0.0
    foreach path $paths {
        set found 0
        foreach line [split [read_text $path] \n] {
            if {[regexp {CPU time: user (\S+) sys (\S+)} $line -> user system]} {
                set total [expr {$total + [number $user [file tail $path]] \
                    + [number $system [file tail $path]]}]
                set found 1
            }
        }
        if {!$found} {
            error "[file tail $path]: no CPU time"
        }
    }
    return $total
}
