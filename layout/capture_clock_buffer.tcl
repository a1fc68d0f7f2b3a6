# ------------------------------------------------------------------
# capture_clock_buffer.tcl  Complementary strobe stub buffer
# ------------------------------------------------------------------
source [file join [file dirname [info script]] capture_draw.tcl]

namespace eval capture_clock_buffer {
    variable width  20.4
    variable height 14.3
    variable pitch  1.6
    variable first  1.5
    # NMOS diffusion tops and PMOS diffusion bottoms
    variable n_top    3.6
    variable p_bottom 8.15
    # channel tracks between the two rows
    variable tracks {pin 4.5 a 5.2 b 5.9 out 6.6 outb 7.3}
    # columns of the left half, outside in: name, PMOS and NMOS width,
    # input track, output track; the right half is their mirror image
    variable columns {
        first   2.0 1.0 pin a
        keeper  0.8 0.4 b   a
        drive1  4.0 2.0 a   out
        drive2  4.0 2.0 a   out
        hold    2.0 1.0 outb out
    }
}

proc capture_clock_buffer::mx {side x} {
    variable width
    expr {$side ? $width - $x : $x}
}

proc capture_clock_buffer::rect {side layer x1 y1 x2 y2} {
    set a [mx $side $x1]
    set b [mx $side $x2]
    capture_draw::rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc capture_clock_buffer::track_y {track} {
    variable tracks
    dict get $tracks $track
}

# Inverter column with its active-area left edge at x
proc capture_clock_buffer::column {side x name p_width n_width input output} {
    variable width
    variable n_top
    variable p_bottom
    set tag [expr {$side ? "n" : "p"}]

    # devices, PMOS gate contact below and NMOS gate contact above
    set p_x [expr {$side ? $width - $x - 1.12 : $x - 0.31}]
    set n_x [expr {$side ? $width - $x - 0.81 : $x}]
    capture_draw::device ${name}_p$tag sg13_lv_pmos $p_x [expr {$p_bottom - 0.37}] \
        [list w $p_width l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 topc 0 botc 1] $side
    capture_draw::device ${name}_n$tag sg13_lv_nmos $n_x [expr {$n_top - $n_width - 0.18}] \
        [list w $n_width l 0.13 nf 1 viasrc 0 viadrn 0 viagate 0 topc 1 botc 0] $side

    # sources to the rails
    set strip [expr {$x + 0.66}]
    rect $side metal1 [expr {$strip - 0.13}] [expr {$p_bottom + $p_width - 0.1}] [expr {$strip + 0.13}] 12.65
    rect $side metal1 [expr {$strip - 0.13}] 1.2 [expr {$strip + 0.13}] [expr {$n_top - $n_width + 0.1}]

    # drains joined by a Metal1 line beside the gates
    set drain [expr {$x + 0.15}]
    set line [expr {$x - 0.35}]
    set p_jog [expr {$p_bottom + min(0.3, $p_width / 2.0)}]
    set n_jog [expr {$n_top - min(0.3, $n_width / 2.0)}]
    rect $side metal1 [expr {$line - 0.15}] [expr {$p_jog - 0.13}] [expr {$drain + 0.13}] [expr {$p_jog + 0.13}]
    rect $side metal1 [expr {$line - 0.15}] [expr {$n_jog - 0.13}] [expr {$drain + 0.13}] [expr {$n_jog + 0.13}]
    rect $side metal1 [expr {$line - 0.15}] [expr {$n_jog - 0.13}] [expr {$line + 0.15}] [expr {$p_jog + 0.13}]

    # gate link between the two contact pads
    set gate [expr {$x + 0.405}]
    rect $side metal1 [expr {$gate - 0.15}] [expr {$n_top + 0.14}] [expr {$gate + 0.15}] [expr {$p_bottom - 0.14}]

    # taps onto the channel tracks
    capture_draw::via1 [mx $side $gate] [track_y $input]
    capture_draw::via1 [mx $side $line] [track_y $output]
    return [list $gate $line]
}

proc capture_clock_buffer_draw {} {
    set width  $capture_clock_buffer::width
    set height $capture_clock_buffer::height
    set axis   [expr {$width / 2.0}]
    capture_draw::start capture_clock_buffer
    capture_draw::rails $width $height

    # substrate taps, PMOS well and its taps
    capture_draw::ptap 1.0 0.75 [expr {$width - 1.0}] 1.25
    capture_draw::rect metal1 1.0 0.6 [expr {$width - 1.0}] 1.25
    capture_draw::rect nwell 0.6 7.6 [expr {$width - 0.6}] [expr {$height - 0.5}]
    capture_draw::ntap 1.0 12.6 [expr {$width - 1.0}] 13.1
    capture_draw::rect metal1 1.0 12.6 [expr {$width - 1.0}] [expr {$height - 0.6}]

    # both halves, the right one the mirror image of the left
    set x $capture_clock_buffer::first
    foreach {name p_width n_width input output} $capture_clock_buffer::columns {
        foreach side {0 1} {
            lassign [capture_clock_buffer::column $side $x $name $p_width $n_width $input $output] gate line
        }
        set gates($name) $gate
        set lines($name) $line
        set x [expr {$x + $capture_clock_buffer::pitch}]
    }

    # channel tracks; at the axis the two nets of each pair change
    # tracks, one over a Metal1 jumper and the other on Metal2
    foreach {near far from_x to_gate} [list a b $lines(first) $gates(keeper) out outb $lines(drive1) $gates(hold)] {
        set near_y [capture_clock_buffer::track_y $near]
        set far_y  [capture_clock_buffer::track_y $far]
        foreach side {0 1} {
            capture_clock_buffer::rect $side metal2 [expr {$from_x - 0.15}] [expr {$near_y - 0.15}] \
                [expr {$side ? $axis - 0.15 : $axis - 0.5}] [expr {$near_y + 0.15}]
            capture_clock_buffer::rect $side metal2 [expr {$to_gate - 0.15}] [expr {$far_y - 0.15}] \
                [expr {$side ? $axis - 0.75 : $axis + 0.45}] [expr {$far_y + 0.15}]
        }
        capture_draw::via1 [expr {$axis - 0.5}] $near_y
        capture_draw::rect metal1 [expr {$axis - 0.65}] [expr {$near_y - 0.15}] [expr {$axis + 1.05}] [expr {$near_y + 0.15}]
        capture_draw::rect metal1 [expr {$axis + 0.75}] [expr {$near_y - 0.15}] [expr {$axis + 1.05}] [expr {$far_y + 0.15}]
        capture_draw::via1 [expr {$axis + 0.9}] $far_y
        capture_draw::rect metal2 [expr {$axis + 0.15}] [expr {$near_y - 0.15}] [expr {$axis + 0.45}] [expr {$far_y + 0.15}]
    }

    # ports
    set pin_y [expr {[capture_clock_buffer::track_y pin] - 0.05}]
    capture_draw::pin inp metal2 $gates(first) $pin_y
    capture_draw::pin inn metal2 [expr {$width - $gates(first)}] $pin_y
    set out_y [capture_clock_buffer::track_y out]
    capture_draw::pin outp metal2 [expr {$axis - 1.2}] $out_y
    capture_draw::pin outn metal2 [expr {$axis + 1.2}] $out_y

    capture_draw::finish capture_clock_buffer
}

proc capture_clock_buffer_pins {} {
    set width $capture_clock_buffer::width
    set axis  [expr {$width / 2.0}]
    set gate  [expr {$capture_clock_buffer::first + 0.405}]
    set pin_y [expr {[capture_clock_buffer::track_y pin] - 0.05}]
    set out_y [capture_clock_buffer::track_y out]
    set pins [dict create \
        inp  [list $gate $pin_y] \
        inn  [list [expr {$width - $gate}] $pin_y] \
        outp [list [expr {$axis - 1.2}] $out_y] \
        outn [list [expr {$axis + 1.2}] $out_y] \
        vdd  [list $axis [expr {$capture_clock_buffer::height - 0.3}]] \
        vss  [list $axis 0.3]]
    dict map {name xy} $pins {lmap value $xy {format %.3f $value}}
}
