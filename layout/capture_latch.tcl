# ------------------------------------------------------------------
# capture_latch.tcl  Clocked latch of the retiming flip-flops
# ------------------------------------------------------------------

proc capture_latch_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact or via1 square centred on a point
proc capture_latch_cut {layer x y} {
    if {$layer eq "via1"} {set half 0.1} else {set half 0.08}
    capture_latch_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc capture_latch_port {name layer x1 y1 x2 y2 index class use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
# Gate columns d, clkb/clk, clk/clkb, q, rst, xb at a 0.76 um pitch.
# Columns 2 and 3 carry different clocks in the two rows, so their
# poly is split and clkb crosses over in poly between the rows.
proc capture_latch_geometry {} {
    set pitch 0.76
    set gate1 2.01
    dict set g width  7.82
    dict set g height 4.65
    foreach i {1 2 3 4 5 6} {
        dict set g gate$i [format %.3f [expr {$gate1 + ($i - 1) * $pitch}]]
    }
    foreach i {0 1 2 3 4 5 6} {
        dict set g contact$i [format %.3f [expr {$gate1 + ($i - 0.5) * $pitch}]]
    }

    # rows; the PMOS row is 0.8 um wide except under the keeper pair
    dict set g nbottom 0.85
    dict set g ntop    1.25
    dict set g pbottom 3.01
    dict set g pnarrow 3.41
    dict set g ptop    3.81

    # channel tracks: inputs, q, xb, upper gate contacts
    dict set g track_a 1.47
    dict set g track_b 1.91
    dict set g track_c 2.35
    dict set g track_d 2.79
    dict set g jog     2.13

    # via rows over the NMOS and PMOS gates
    dict set g via_low  1.05
    dict set g via_high 3.23

    # Metal2 strips of clk, clkb and rst
    dict set g strip_low  0.90
    dict set g strip_clkb 1.41
    dict set g strip_high 4.10
    return $g
}

# ------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------
proc capture_latch_draw {} {
    set g [capture_latch_geometry]
    dict with g {}
    set r capture_latch_rect
    set cut capture_latch_cut

    # start from an empty cell even if an older .mag was loaded
    load capture_latch
    select top cell
    erase *
    erase labels

    set nmid [expr {($nbottom + $ntop) / 2.0}]
    set plow  [expr {$pbottom + 0.2}]
    set phigh [expr {$pbottom + 0.6}]
    set left  [expr {$contact0 - 0.15}]
    set right [expr {$contact6 + 0.15}]
    set polylow  [expr {$nbottom - 0.18}]
    set polyhigh [expr {$ptop + 0.18}]

    # supply rails
    $r metal1 0 0 $width 0.6
    $r metal1 0 [expr {$height - 0.6}] $width $height

    # n-well first, so that later pdiff and nsd paint stays p-type and n-type
    $r nwell 0.5 [expr {$pbottom - 0.31}] [expr {$width - 0.5}] [expr {$ptop + 0.31}]

    # device rows
    $r ndiff $left $nbottom $right $ntop
    $r pdiff $left $pbottom $right $pnarrow
    $r pdiff $left $pnarrow [expr {$contact2 + 0.15}] $ptop
    $r pdiff [expr {$contact4 - 0.15}] $pnarrow $right $ptop

    # taps at both row ends; pSD needs 0.25 um2, so the substrate tap
    # runs down under the rail
    foreach x1 [list 0.74 [expr {$width - 1.08}]] {
        set x2 [expr {$x1 + 0.34}]
        set xc [expr {($x1 + $x2) / 2.0}]
        $r psd $x1 0.53 $x2 $ntop
        $cut psc $xc $nmid
        $r metal1 [expr {$xc - 0.08}] 0.6 [expr {$xc + 0.08}] [expr {$nmid + 0.13}]
        $r nsd $x1 $pbottom $x2 $ptop
        $cut nsc $xc $plow
        $cut nsc $xc $phigh
        $r metal1 [expr {$xc - 0.08}] [expr {$plow - 0.13}] [expr {$xc + 0.08}] [expr {$height - 0.6}]
    }

    # gate poly: full columns d, q, rst, xb
    foreach i {1 4 5 6} {
        set x [dict get $g gate$i]
        $r poly [expr {$x - 0.065}] $polylow [expr {$x + 0.065}] $polyhigh
    }

    # split clock columns, clkb crossing from the PMOS of column 2 to
    # the NMOS of column 3
    $r poly [expr {$gate2 - 0.065}] $polylow [expr {$gate2 + 0.065}] $track_a
    $r poly [expr {$gate2 - 0.065}] [expr {$jog - 0.065}] [expr {$gate2 + 0.065}] $polyhigh
    $r poly [expr {$gate3 - 0.065}] $polylow [expr {$gate3 + 0.065}] [expr {$jog + 0.065}]
    $r poly [expr {$gate3 - 0.065}] $track_d [expr {$gate3 + 0.065}] $polyhigh
    $r poly [expr {$gate2 - 0.065}] [expr {$jog - 0.065}] [expr {$gate3 + 0.065}] [expr {$jog + 0.065}]

    # gate contacts
    foreach {i y} [list 1 $track_a 2 $track_a 4 $track_b 6 $track_c 2 $track_d 3 $track_d 5 $track_d] {
        set x [dict get $g gate$i]
        $r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        $cut pc $x $y
        $r metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }

    # NMOS contacts: vss at 0, 4 and 6, xb at 2, q at 5
    foreach i {0 2 4 5 6} {
        $cut ndc [dict get $g contact$i] $nmid
    }
    foreach i {0 4 6} {
        set x [dict get $g contact$i]
        $r metal1 [expr {$x - 0.08}] 0.6 [expr {$x + 0.08}] [expr {$nmid + 0.13}]
    }

    # PMOS contacts: vdd at 0 and 4, xb at 2, q at 6
    foreach i {0 2 4 6} {
        set x [dict get $g contact$i]
        $cut pdc $x $plow
        $cut pdc $x $phigh
    }
    foreach i {0 4} {
        set x [dict get $g contact$i]
        $r metal1 [expr {$x - 0.08}] [expr {$plow - 0.13}] [expr {$x + 0.08}] [expr {$height - 0.6}]
    }

    # xb: both drains straight across, then along track c to the xb gate
    $r metal1 [expr {$contact2 - 0.08}] [expr {$nmid - 0.13}] [expr {$contact2 + 0.08}] [expr {$phigh + 0.13}]
    $r metal1 [expr {$contact2 - 0.08}] [expr {$track_c - 0.13}] [expr {$gate6 + 0.08}] [expr {$track_c + 0.13}]

    # q: NMOS and PMOS drains along track b to the keeper gate
    $r metal1 [expr {$contact5 - 0.08}] [expr {$nmid - 0.13}] [expr {$contact5 + 0.08}] [expr {$track_b + 0.13}]
    $r metal1 [expr {$contact6 - 0.08}] [expr {$track_b - 0.13}] [expr {$contact6 + 0.08}] [expr {$phigh + 0.13}]
    $r metal1 [expr {$gate4 - 0.08}] [expr {$track_b - 0.13}] [expr {$contact6 + 0.08}] [expr {$track_b + 0.13}]
    $r metal1 [expr {$contact5 - 0.08}] [expr {$via_low - 0.15}] [expr {$gate6 + 0.11}] [expr {$via_low + 0.15}]

    # stubs from the gate contacts to their vias
    foreach i {1 2} {
        set x [dict get $g gate$i]
        $r metal1 [expr {$x - 0.11}] [expr {$via_low - 0.15}] [expr {$x + 0.11}] [expr {$track_a + 0.13}]
    }
    foreach i {2 3 5} {
        set x [dict get $g gate$i]
        $r metal1 [expr {$x - 0.11}] [expr {$track_d - 0.13}] [expr {$x + 0.11}] [expr {$via_high + 0.15}]
    }

    # vias
    foreach i {1 2 6} {
        $cut via1 [dict get $g gate$i] $via_low
    }
    foreach i {2 3 5} {
        $cut via1 [dict get $g gate$i] $via_high
    }

    # Metal2: d and q pads, clock and reset strips, clk bridge under
    # the clkb strip
    foreach i {1 6} {
        set x [dict get $g gate$i]
        $r metal2 [expr {$x - 0.25}] [expr {$via_low - 0.25}] [expr {$x + 0.25}] [expr {$via_low + 0.25}]
    }
    $r metal2 [expr {$gate2 - 0.25}] $strip_clkb [expr {$gate2 + 0.25}] $strip_high
    foreach i {3 5} {
        set x [dict get $g gate$i]
        $r metal2 [expr {$x - 0.25}] $strip_low [expr {$x + 0.25}] $strip_high
    }
    $r metal2 [expr {$gate2 - 0.15}] [expr {$via_low - 0.15}] $gate3 [expr {$via_low + 0.15}]

    # ports
    set pins [capture_latch_pins]
    set index 1
    foreach {name class} {d input q output clk input clkb input rst input} {
        lassign [dict get $pins $name] x y
        capture_latch_port $name metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}] $index $class signal
        incr index
    }
    capture_latch_port vdd metal1 0 [expr {$height - 0.6}] $width $height 6 inout power
    capture_latch_port vss metal1 0 0 $width 0.6 7 inout ground

    save capture_latch
}

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
# clk, clkb and rst are vertical Metal2 strips, so that a stub running
# along the row at any height between strip_clkb and strip_high can
# land on them; their centre is given at the middle of that span.
proc capture_latch_pins {} {
    set g [capture_latch_geometry]
    dict with g {}
    set middle [format %.3f [expr {($strip_clkb + $strip_high) / 2.0}]]
    return [dict create \
        d    [list $gate1 $via_low] \
        q    [list $gate6 $via_low] \
        clk  [list $gate3 $middle] \
        clkb [list $gate2 $middle] \
        rst  [list $gate5 $middle]]
}
