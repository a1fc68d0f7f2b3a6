# ------------------------------------------------------------------
# capture_follower.tcl  Matched PMOS source followers of one half
# ------------------------------------------------------------------
source [file join [file dirname [info script]] capture_draw.tcl]

namespace eval capture_follower {
    variable width  33.5
    variable height 17.9
    # follower device's Magic box, left of the axis
    variable device_x 12.8
    variable device_y 2.0
    # current source's box, left of the axis
    variable source_x 1.5
    variable source_y 13.9
    variable pin_y    9.6
}

# Left-hand x and a rectangle, or their mirror image about the axis
proc capture_follower::mx {side x} {
    variable width
    expr {$side ? $width - $x : $x}
}

proc capture_follower::rect {side layer x1 y1 x2 y2} {
    set a [mx $side $x1]
    set b [mx $side $x2]
    capture_draw::rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc capture_follower::via1 {side x y {m1 0.3} {m2 0.3}} {
    capture_draw::via1 [mx $side $x] $y $m1 $m2
}

# One source follower in its own well, with its current source
proc capture_follower::half {side input output} {
    variable width
    variable device_x
    variable device_y
    variable source_x
    variable source_y
    variable pin_y
    set x $device_x
    set name [expr {$side ? "follower_n" : "follower_p"}]

    # follower, bulk on its own output
    set placed_x [expr {$side ? $width - $x - 2.45 : $x}]
    capture_draw::device $name sg13_lv_pmos $placed_x $device_y \
        {w 6 l 0.13 nf 3 viasrc +20 viadrn -20 viagate 0 conn_gates 1 topc 1 botc 0} $side
    set active_bottom [expr {$device_y + 0.31}]
    set active_top    [expr {$active_bottom + 6.0}]
    rect $side nwell [expr {$x - 1.74}] $device_y [expr {$x + 2.45}] [expr {$active_top + 0.31}]
    set tap_x1 [mx $side [expr {$x - 1.5}]]
    set tap_x2 [mx $side [expr {$x - 0.5}]]
    capture_draw::ntap [expr {min($tap_x1, $tap_x2)}] $active_bottom \
        [expr {max($tap_x1, $tap_x2)}] $active_top

    # output strap over the upper vias, tied to the well tap
    set strap_y1 [expr {$active_bottom + 4.9}]
    set strap_y2 [expr {$active_bottom + 5.6}]
    rect $side metal2 [expr {$x - 1.15}] $strap_y1 [expr {$x + 1.63}] $strap_y2
    via1 $side [expr {$x - 1.0}] [expr {($strap_y1 + $strap_y2) / 2.0}] 0.6 0.6

    # drain strap over the lower vias, down to the substrate tap row
    set drain_y1 [expr {$active_bottom + 0.3}]
    set drain_y2 [expr {$active_bottom + 1.1}]
    rect $side metal2 [expr {$x + 0.82}] $drain_y1 [expr {$x + 2.14}] $drain_y2
    rect $side metal2 [expr {$x + 1.84}] 0.85 [expr {$x + 2.14}] $drain_y2
    via1 $side [expr {$x + 1.99}] 1.0

    # gate to the input pad
    set gate_y [expr {$active_top + 0.14}]
    rect $side metal1 [expr {$x + 1.84}] $gate_y [expr {$x + 2.14}] [expr {$pin_y - 0.3}]
    via1 $side [expr {$x + 1.99}] [expr {$pin_y - 0.45}]
    capture_draw::pin $input metal2 [mx $side [expr {$x + 1.99}]] $pin_y

    # current source, gate bar below, drains on Metal2
    set placed_x [expr {$side ? $width - $source_x - 11.48 : $source_x}]
    capture_draw::device ${name}_source sg13_lv_pmos $placed_x $source_y \
        {w 1 l 0.5 nf 12 viasrc 0 viadrn 100 viagate 0 conn_gates 1 topc 0 botc 1} $side
    set source_bottom [expr {$source_y + 0.37}]
    set source_top    [expr {$source_bottom + 1.0}]
    set first [expr {$source_x + 0.46}]
    rect $side metal2 [expr {$first - 0.1}] [expr {$source_bottom + 0.35}] \
        [expr {$x + 0.61}] [expr {$source_bottom + 0.65}]
    for {set k 1} {$k < 12} {incr k 2} {
        set strip [expr {$first + $k * 0.88}]
        rect $side metal1 [expr {$strip - 0.13}] [expr {$source_top - 0.1}] \
            [expr {$strip + 0.13}] 16.05
    }

    # output up from the follower to the current source
    rect $side metal2 [expr {$x + 0.31}] $strap_y1 [expr {$x + 0.61}] [expr {$source_bottom + 0.65}]
    capture_draw::pin $output metal2 [mx $side [expr {$x + 0.46}]] $pin_y
}

proc capture_follower_draw {} {
    set width  $capture_follower::width
    set height $capture_follower::height
    set center [expr {$width / 2.0}]
    capture_draw::start capture_follower
    capture_draw::rails $width $height

    # substrate taps on the ground rail
    capture_draw::ptap 1.5 0.75 [expr {$width - 1.5}] 1.25
    capture_draw::rect metal1 1.5 0.6 [expr {$width - 1.5}] 1.25

    capture_follower::half 0 inp outp
    capture_follower::half 1 inn outn

    # bias diode in the middle of the current-source row
    set y $capture_follower::source_y
    set bounds [capture_draw::device bias_diode sg13_lv_pmos 0 $y \
        {w 1 l 0.5 nf 1 viasrc 0 viadrn 0 viagate 0 conn_gates 1 topc 0 botc 1}]
    set diode_width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    select cell bias_diode
    move e [expr {$center - $diode_width / 2.0}]um
    select clear
    set left [expr {$center - $diode_width / 2.0 + 0.46}]
    set right [expr {$left + 0.88}]
    set bottom [expr {$y + 0.37}]
    capture_draw::rect metal1 [expr {$left - 0.13}] [expr {$y + 0.07}] [expr {$left + 0.13}] [expr {$bottom + 0.2}]
    capture_draw::rect metal1 [expr {$right - 0.13}] [expr {$bottom + 0.8}] [expr {$right + 0.13}] 16.05

    # well and tap of the current sources
    capture_draw::rect nwell 1.0 [expr {$y - 0.2}] [expr {$width - 1.0}] [expr {$height - 0.5}]
    capture_draw::ntap 1.5 16.0 [expr {$width - 1.5}] 16.6
    capture_draw::rect metal1 1.5 16.0 [expr {$width - 1.5}] [expr {$height - 0.6}]

    # bias line joining every gate bar
    capture_draw::rect metal1 1.365 [expr {$y + 0.07}] [expr {$width - 1.96}] [expr {$y + 0.23}]

    # bias resistor in two series segments, 30 um each
    set length 30.86
    set x [expr {($width - $length) / 2.0}]
    foreach {name row_y} {bias_lower 10.75 bias_upper 12.35} {
        box ${x}um ${row_y}um ${x}um ${row_y}um
        magic::gencell sg13g2::rppd $name w 0.5 l 30 bar 0 guard 0 vias 0
        select cell $name
        rotate 90
        set bounds [box values]
        move e [expr {$x - [lindex $bounds 0]}]um
        move n [expr {$row_y - [lindex $bounds 1]}]um
        select clear
    }
    set head_left [expr {$x + 0.045}]
    set head_right [expr {$x + $length - 0.045}]
    capture_draw::rect metal1 [expr {$head_right - 0.29}] 10.77 $head_right 12.83
    capture_draw::rect metal1 0.6 10.85 [expr {$head_left + 0.29}] 11.15
    capture_draw::rect metal1 0.6 0.6 0.9 11.15
    capture_draw::rect metal1 $head_left 12.37 [expr {$head_left + 0.29}] [expr {$y + 0.23}]

    capture_draw::finish capture_follower
}

proc capture_follower_pins {} {
    set x $capture_follower::device_x
    set y $capture_follower::pin_y
    set width $capture_follower::width
    set pins [dict create \
        inp  [list [expr {$x + 1.99}] $y] \
        inn  [list [expr {$width - $x - 1.99}] $y] \
        outp [list [expr {$x + 0.46}] $y] \
        outn [list [expr {$width - $x - 0.46}] $y] \
        vdd  [list [expr {$width / 2.0}] [expr {$capture_follower::height - 0.3}]] \
        vss  [list [expr {$width / 2.0}] 0.3]]
    dict map {name xy} $pins {lmap value $xy {format %.3f $value}}
}
