# ------------------------------------------------------------------
# capture_sr_latch.tcl  SR latch behind each StrongARM
# ------------------------------------------------------------------

proc capture_sr_latch_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact or via1 square centred on a point
proc capture_sr_latch_cut {layer x y} {
    if {$layer eq "via1"} {set half 0.1} else {set half 0.08}
    capture_sr_latch_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc capture_sr_latch_port {name layer x1 y1 x2 y2 index class use} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
# Gate columns s qb q r at a 0.76 um pitch. Contacts sit midway
# between gates so that a gate's poly contact can sit beside a
# diffusion strap at Metal1 spacing.
proc capture_sr_latch_geometry {} {
    set pitch 0.76
    set gate1 2.01
    dict set g width  6.30
    dict set g height 4.00
    foreach i {1 2 3 4} {
        dict set g gate$i [format %.3f [expr {$gate1 + ($i - 1) * $pitch}]]
    }
    foreach i {0 1 2 3 4} {
        dict set g contact$i [format %.3f [expr {$gate1 + ($i - 0.5) * $pitch}]]
    }

    # rows
    dict set g nbottom 0.85
    dict set g ntop    1.35
    dict set g pbottom 2.67
    dict set g ptop    3.17

    # channel tracks: input stubs, q and qb, qb return
    dict set g track_a 1.57
    dict set g track_b 2.01
    dict set g track_c 2.45

    # input pins sit over the NMOS gates
    dict set g pin_low 1.28
    return $g
}

# ------------------------------------------------------------------
# Draw
# ------------------------------------------------------------------
proc capture_sr_latch_draw {} {
    set g [capture_sr_latch_geometry]
    dict with g {}
    set r capture_sr_latch_rect
    set cut capture_sr_latch_cut

    # start from an empty cell even if an older .mag was loaded
    load capture_sr_latch
    select top cell
    erase *
    erase labels

    set nmid [expr {($nbottom + $ntop) / 2.0}]
    set pmid [expr {($pbottom + $ptop) / 2.0}]
    set left  [expr {$contact0 - 0.15}]
    set right [expr {$contact4 + 0.15}]

    # supply rails
    $r metal1 0 0 $width 0.6
    $r metal1 0 [expr {$height - 0.6}] $width $height

    # n-well first, so that later pdiff and nsd paint stays p-type and n-type
    $r nwell 0.5 [expr {$pbottom - 0.31}] [expr {$width - 0.5}] [expr {$ptop + 0.31}]

    # device rows
    $r ndiff $left $nbottom $right $ntop
    $r pdiff $left $pbottom $right $ptop

    # taps at both row ends
    foreach x1 [list 0.74 [expr {$width - 1.08}]] {
        set x2 [expr {$x1 + 0.34}]
        set xc [expr {($x1 + $x2) / 2.0}]
        # pSD needs 0.25 um2, so the substrate tap runs down under the rail
        $r psd $x1 0.53 $x2 $ntop
        $cut psc $xc $nmid
        $r metal1 [expr {$xc - 0.08}] 0.6 [expr {$xc + 0.08}] [expr {$nmid + 0.13}]
        $r nsd $x1 $pbottom $x2 $ptop
        $cut nsc $xc $pmid
        $r metal1 [expr {$xc - 0.08}] [expr {$pmid - 0.13}] [expr {$xc + 0.08}] [expr {$height - 0.6}]
    }

    # gate poly
    foreach i {1 2 3 4} {
        set x [dict get $g gate$i]
        $r poly [expr {$x - 0.065}] [expr {$nbottom - 0.18}] \
            [expr {$x + 0.065}] [expr {$ptop + 0.18}]
    }

    # gate contacts: s and r low, q on the q track, qb on the return track
    foreach {i y} [list 1 $track_a 4 $track_a 3 $track_b 2 $track_c] {
        set x [dict get $g gate$i]
        $r poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        $cut pc $x $y
        $r metal1 [expr {$x - 0.08}] [expr {$y - 0.13}] [expr {$x + 0.08}] [expr {$y + 0.13}]
    }

    # NMOS contacts: q at the left end, vss in the middle, qb at the right end
    foreach i {0 2 4} {
        $cut ndc [dict get $g contact$i] $nmid
    }
    $r metal1 [expr {$contact2 - 0.08}] 0.6 [expr {$contact2 + 0.08}] [expr {$nmid + 0.13}]

    # PMOS contacts: vdd at both ends and in the middle, q and qb between
    foreach i {0 1 2 3 4} {
        $cut pdc [dict get $g contact$i] $pmid
    }
    foreach i {0 2 4} {
        set x [dict get $g contact$i]
        $r metal1 [expr {$x - 0.08}] [expr {$pmid - 0.13}] [expr {$x + 0.08}] [expr {$height - 0.6}]
    }

    # q: NMOS end, PMOS drain and the q gate along track b
    $r metal1 [expr {$contact0 - 0.08}] [expr {$nmid - 0.13}] [expr {$contact0 + 0.08}] [expr {$track_b + 0.13}]
    $r metal1 [expr {$contact1 - 0.08}] [expr {$track_b - 0.13}] [expr {$contact1 + 0.08}] [expr {$pmid + 0.13}]
    $r metal1 [expr {$contact0 - 0.08}] [expr {$track_b - 0.13}] [expr {$gate3 + 0.08}] [expr {$track_b + 0.13}]

    # qb: NMOS end and PMOS drain along track b, then back to the qb gate along track c
    $r metal1 [expr {$contact4 - 0.08}] [expr {$nmid - 0.13}] [expr {$contact4 + 0.08}] [expr {$track_b + 0.13}]
    $r metal1 [expr {$contact3 - 0.08}] [expr {$track_b - 0.13}] [expr {$contact3 + 0.08}] [expr {$pmid + 0.13}]
    $r metal1 [expr {$contact3 - 0.08}] [expr {$track_b - 0.13}] [expr {$contact4 + 0.08}] [expr {$track_b + 0.13}]
    $r metal1 [expr {$gate2 - 0.08}] [expr {$track_c - 0.13}] [expr {$contact3 + 0.08}] [expr {$track_c + 0.13}]

    # input stubs down to their vias over the NMOS gates
    foreach x [list $gate1 $gate4] {
        $r metal1 [expr {$x - 0.11}] [expr {$pin_low - 0.15}] [expr {$x + 0.11}] [expr {$track_a + 0.13}]
    }

    # pins
    set pins [capture_sr_latch_pins]
    set index 1
    foreach name {s r q qb} {
        lassign [dict get $pins $name] x y
        $cut via1 $x $y
        if {$name in {q qb}} {
            $r metal1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$track_c + 0.13}]
        }
        $r metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        if {$name in {s r}} {set class input} else {set class output}
        capture_sr_latch_port $name metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}] $index $class signal
        incr index
    }
    capture_sr_latch_port vdd metal1 0 [expr {$height - 0.6}] $width $height 5 inout power
    capture_sr_latch_port vss metal1 0 0 $width 0.6 6 inout ground

    save capture_sr_latch
}

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
proc capture_sr_latch_pins {} {
    set g [capture_sr_latch_geometry]
    dict with g {}
    return [dict create \
        s  [list $gate1 $pin_low] \
        r  [list $gate4 $pin_low] \
        q  [list $contact1 $track_b] \
        qb [list $contact3 $track_b]]
}
