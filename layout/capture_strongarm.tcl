# ------------------------------------------------------------------
# capture_strongarm.tcl  StrongARM sampler with offset trim
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Trim bank wiring
# ------------------------------------------------------------------
# Gate net of each magnitude bank's NAND, by bank
proc capture_strongarm_bank_inputs {} {
    return {
        0 trim[0]
        1 trim[1]
        2 trim[2]
        3 trim[3]
        4 trim[4]
    }
}

# ------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------
# The cell is drawn as two mirrored halves about the axis.  A half is
# addressed by u (distance from the axis, outward) and v (height from
# a row base, up or down).  The left half holds the p chain and the
# right half the n chain of every trim bank.
proc capture_strongarm_geometry {} {
    # trim channel tracks, bottom up
    dict set g tracks {trim[0] trim[1] trim[2] di_p di_n trim[3] trim[4] trim[5] sign_b}
    dict set g track0      1.02
    dict set g trackpitch  0.40
    dict set g trackwidth  0.22

    # row bases
    set base1 4.62
    dict set g base1  $base1
    dict set g base2  [expr {$base1 + 8.10}]
    dict set g height [expr {$base1 + 13.38}]

    # capacitor arrays: unit size, bar centre to diffusion, then the
    # bars of the other and the own integrator
    set capw  0.30
    set reach 0.25
    dict set g capw  $capw
    dict set g capl  0.44
    dict set g reach $reach
    set bar [expr {$base1 + 8.83 + $capw + $reach}]
    dict set g bar1  $bar
    dict set g bar2  [expr {$bar + 0.60 + 2.0 * ($capw + $reach)}]
    dict set g link2 3.40

    # Banks from the axis outward.  The small banks sit inside, next to
    # the capacitor arrays, and only the largest bank's straps run out
    # to its slice.
    dict set g order {0 1 2 3 4}
    dict set g bank0 3.80
    dict set g bankgap 0.45

    # bank slices
    set u [dict get $g bank0]
    foreach bit [dict get $g order] {
        set m [expr {1 << $bit}]
        set n0 [expr {$u + 0.15}]
        set c0 [expr {$n0 + 2.15}]
        set and [expr {$c0 + 0.51}]
        set en [expr {$and + 0.51}]
        set capend [expr {$u + 0.30 + 0.70 * $m}]
        set end1 [expr {$c0 + 0.51 * $m + 0.15}]
        set end2 [expr {$and + 0.51 * $m + 0.15}]
        set end [expr {max($capend, $end1, $end2, $en + 0.15)}]
        dict set g slice$bit [dict create start $u m $m n0 $n0 c0 $c0 \
            and $and en $en end $end]
        set u [expr {$end + [dict get $g bankgap]}]
    }
    dict set g bankend $u

    # supply drops and the sign inverter beyond the banks
    dict set g vdddrop [expr {$u + 0.20}]
    dict set g vssdrop [expr {$u + 0.70}]
    dict set g signc0 [expr {$u + 1.30}]
    set half [expr {$u + 3.00}]
    dict set g axis $half
    dict set g width [expr {2.0 * $half}]
    return $g
}

# ------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------
# Every shape goes through one transform: x = axis + side * u and
# y = base + flip * v.  Cuts are held back and painted last so that
# no later wire paints over them.
proc capture_strongarm_frame {side base flip} {
    set ::capture_strongarm_side $side
    set ::capture_strongarm_base $base
    set ::capture_strongarm_flip $flip
}

proc capture_strongarm_xy {u v} {
    set x [expr {$::capture_strongarm_axis + $::capture_strongarm_side * $u}]
    set y [expr {$::capture_strongarm_base + $::capture_strongarm_flip * $v}]
    return [list $x $y]
}

proc capture_strongarm_paint {layer x1 y1 x2 y2} {
    set xa [format %.3f [expr {min($x1, $x2)}]]
    set xb [format %.3f [expr {max($x1, $x2)}]]
    set ya [format %.3f [expr {min($y1, $y2)}]]
    set yb [format %.3f [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc capture_strongarm_rect {layer u1 v1 u2 v2} {
    lassign [capture_strongarm_xy $u1 $v1] x1 y1
    lassign [capture_strongarm_xy $u2 $v2] x2 y2
    capture_strongarm_paint $layer $x1 $y1 $x2 $y2
}

proc capture_strongarm_cut {layer u1 v1 u2 v2} {
    lassign [capture_strongarm_xy $u1 $v1] x1 y1
    lassign [capture_strongarm_xy $u2 $v2] x2 y2
    lappend ::capture_strongarm_cuts [list $layer $x1 $y1 $x2 $y2]
}

# Vertical Metal1 strap over a contact column
proc capture_strongarm_column {u v1 v2} {
    capture_strongarm_rect metal1 [expr {$u - 0.08}] $v1 [expr {$u + 0.08}] $v2
}

# Via1 with Metal1 and Metal2 landings
proc capture_strongarm_via {u v {m1pad 1}} {
    if {$m1pad} {
        capture_strongarm_rect metal1 [expr {$u - 0.145}] [expr {$v - 0.145}] \
            [expr {$u + 0.145}] [expr {$v + 0.145}]
    }
    capture_strongarm_rect metal2 [expr {$u - 0.145}] [expr {$v - 0.145}] \
        [expr {$u + 0.145}] [expr {$v + 0.145}]
    capture_strongarm_cut via1 [expr {$u - 0.10}] [expr {$v - 0.10}] \
        [expr {$u + 0.10}] [expr {$v + 0.10}]
}

# Poly contact head; pad 0.29 when a via lands on it
# Via onto a rail through a Metal1 tab, keeping the via and its
# Metal2 landing 0.5 um inside the cell edge
proc capture_strongarm_railvia {u v edge} {
    capture_strongarm_rect metal1 [expr {$u - 0.145}] $edge [expr {$u + 0.145}] \
        [expr {$v + ($v > $edge ? 0.15 : -0.15)}]
    capture_strongarm_via $u $v 0
}

proc capture_strongarm_polycontact {u v {pad 0.30}} {
    set h [expr {$pad / 2.0}]
    capture_strongarm_rect poly [expr {$u - 0.15}] [expr {$v - 0.15}] \
        [expr {$u + 0.15}] [expr {$v + 0.15}]
    capture_strongarm_rect metal1 [expr {$u - $h}] [expr {$v - $h}] \
        [expr {$u + $h}] [expr {$v + $h}]
    capture_strongarm_cut polycont [expr {$u - 0.08}] [expr {$v - 0.08}] \
        [expr {$u + 0.08}] [expr {$v + 0.08}]
}

proc capture_strongarm_vwire {layer u v1 v2 {width 0.22}} {
    set h [expr {$width / 2.0}]
    capture_strongarm_rect $layer [expr {$u - $h}] $v1 [expr {$u + $h}] $v2
}

proc capture_strongarm_hwire {layer u1 u2 v {width 0.20}} {
    set h [expr {$width / 2.0}]
    capture_strongarm_rect $layer $u1 [expr {$v - $h}] $u2 [expr {$v + $h}]
}

# MOS row: diffusion from v0 to v0 + w under contact columns cols,
# gates midway between columns.  Columns listed in skip get no
# contact.  Returns the gate centres.
proc capture_strongarm_mos {kind cols v0 w l {skip {}}} {
    set diff [dict get {n ndiff p pdiff} $kind]
    set gate [dict get {n nmos p pmos} $kind]
    set cont [dict get {n ndiffc p pdiffc} $kind]
    set v1 [expr {$v0 + $w}]
    capture_strongarm_rect $diff [expr {[lindex $cols 0] - 0.15}] $v0 \
        [expr {[lindex $cols end] + 0.15}] $v1
    set gates {}
    for {set i 0} {$i < [llength $cols] - 1} {incr i} {
        set g [expr {([lindex $cols $i] + [lindex $cols $i+1]) / 2.0}]
        capture_strongarm_rect $gate [expr {$g - $l / 2.0}] $v0 [expr {$g + $l / 2.0}] $v1
        lappend gates $g
    }
    set i 0
    foreach c $cols {
        if {$i ni $skip} {
            capture_strongarm_cut $cont [expr {$c - 0.08}] [expr {$v0 + 0.07}] \
                [expr {$c + 0.08}] [expr {$v1 - 0.07}]
        }
        incr i
    }
    return $gates
}

# Gate finger poly outside the diffusion
proc capture_strongarm_finger {g l v1 v2} {
    capture_strongarm_rect poly [expr {$g - $l / 2.0}] $v1 [expr {$g + $l / 2.0}] $v2
}

# ------------------------------------------------------------------
# Core: tail, input pair, latch and precharge
# ------------------------------------------------------------------
# Drawn once per side with the frame mirrored.  Row heights are from
# base1, the bottom of the lower supply strap.
proc capture_strongarm_core {g side} {
    dict with g {}
    set r capture_strongarm_rect
    set dinet [expr {$side < 0 ? "di_p" : "di_n"}]
    capture_strongarm_frame $side $base1 1

    # tail, drawn whole from the left side only
    if {$side < 0} {
        capture_strongarm_frame 1 $base1 1
        set gates [capture_strongarm_mos n {-0.51 0 0.51} 1.05 2.0 0.13]
        foreach gt $gates {capture_strongarm_finger $gt 0.13 0.58 1.05}
        foreach gt $gates {capture_strongarm_finger $gt 0.13 3.05 3.23}
        $r poly -0.32 0.58 0.32 0.88
        capture_strongarm_polycontact 0 0.73
        capture_strongarm_via 0 0.73
        foreach u {-0.51 0.51} {capture_strongarm_column $u 0.20 3.03}
        capture_strongarm_rect metal1 -0.08 1.07 0.08 3.43
        capture_strongarm_rect metal1 -1.10 3.23 1.10 3.43

        # input pair, tail shared on the axis
        set gates [capture_strongarm_mos n {-1.02 -0.51 0 0.51 1.02} 3.60 2.0 0.13]
        foreach gt $gates {capture_strongarm_finger $gt 0.13 3.42 3.60}
        capture_strongarm_rect metal1 -0.08 3.43 0.08 5.58
        capture_strongarm_frame $side $base1 1
    }

    # input gates: bar above the pair, pad over the outer tail column
    capture_strongarm_finger 0.255 0.13 5.60 6.06
    capture_strongarm_finger 0.765 0.13 5.60 6.06
    $r poly 0.19 5.76 1.17 6.06
    capture_strongarm_polycontact 1.02 5.91
    capture_strongarm_via 1.02 5.91
    capture_strongarm_column 1.02 3.23 5.58
    capture_strongarm_column 0.51 3.62 8.43

    # latch NMOS: source on the input drain column
    capture_strongarm_mos n {0.51 1.31} 6.45 2.0 0.13
    capture_strongarm_column 1.31 6.47 11.43
    capture_strongarm_via 0.51 7.45 0
    capture_strongarm_rect metal1 0.40 7.30 0.62 7.60
    capture_strongarm_hwire metal2 0.51 2.44 7.45 0.29

    # cross-coupled gate: one finger through both latch rows
    capture_strongarm_finger 0.91 0.13 6.27 6.45
    capture_strongarm_finger 0.91 0.13 8.45 9.45
    capture_strongarm_finger 0.91 0.13 11.45 11.63

    # latch PMOS, output precharge and integrator precharge
    capture_strongarm_mos p {0.51 1.31} 9.45 2.0 0.13
    capture_strongarm_mos p {1.31 1.93} 9.45 1.0 0.13
    capture_strongarm_mos p {1.93 2.44} 9.45 1.5 0.13
    foreach gt {1.62 2.185} {
        capture_strongarm_finger $gt 0.13 9.27 9.45
    }
    capture_strongarm_finger 1.62 0.13 10.45 11.95
    capture_strongarm_finger 2.185 0.13 10.95 11.95
    foreach u {0.51 1.93} {capture_strongarm_column $u 9.47 12.90}
    capture_strongarm_column 2.44 9.47 10.93
    capture_strongarm_via 2.44 10.20 0
    $r metal1 2.33 10.05 2.55 10.35
    $r poly 0 11.81 2.25 11.95
    capture_strongarm_via 1.31 10.90

    # integrator node down to its channel track
    set dtrack [capture_strongarm_track $g $dinet]
    capture_strongarm_vwire metal2 2.44 [expr {$dtrack - $base1 - 0.15}] 10.35
    capture_strongarm_via 2.44 [expr {$dtrack - $base1}] 0

    # cross-coupling: this side's gate pad to the far output column
    if {$side < 0} {set va 8.72} else {set va 9.17}
    capture_strongarm_polycontact 0.91 $va 0.26
    capture_strongarm_frame 1 $base1 1
    if {$side < 0} {
        capture_strongarm_hwire metal1 -0.91 1.31 $va
    } else {
        capture_strongarm_hwire metal1 -1.31 0.91 $va
    }
    capture_strongarm_frame $side $base1 1

    # upper nwell and its tap under the rail
    $r nwell 0 9.14 2.95 12.88
    $r nsubdiff 0.30 12.34 2.60 12.64
    capture_strongarm_cut nsubdiffcont 0.37 12.41 2.53 12.57
    $r metal1 0 12.29 2.80 12.78
}

# Channel track height of a net
proc capture_strongarm_track {g net} {
    set i [lsearch -exact [dict get $g tracks] $net]
    if {$i < 0} {error "capture_strongarm: no track for $net"}
    dict with g {}
    return [expr {$track0 + $trackwidth / 2.0 + $i * $trackpitch}]
}

# ------------------------------------------------------------------
# Trim bank half
# ------------------------------------------------------------------
# side -1 is the p chain: NAND of trim bit and trim[5], bank caps on
# di_p (own enable) and di_n (own inverted select).  side +1 is the
# n chain with sign_b and the roles of di_p and di_n exchanged.
proc capture_strongarm_half {g side} {
    dict with g {}
    set r capture_strongarm_rect
    set inputs [capture_strongarm_bank_inputs]
    set signnet [expr {$side < 0 ? "trim\[5\]" : "sign_b"}]
    set ulo [expr {$bank0 - 0.35}]
    set uhi [expr {$bankend + 1.00}]

    # lower tier: NAND and first inverter per bank
    capture_strongarm_frame $side $base1 1
    $r metal1 $ulo 0 $uhi 0.30
    $r nwell $ulo 2.05 $uhi 4.40
    $r metal1 $ulo 3.85 $uhi 4.25
    $r nsubdiff $bank0 3.90 $bankend 4.20
    capture_strongarm_cut nsubdiffcont [expr {$bank0 + 0.07}] 3.97 \
        [expr {$bankend - 0.07}] 4.13
    foreach bit $order {
        set s [dict get $g slice$bit]
        dict with s {}
        set trimnet [dict get $inputs $bit]

        # NAND2: series NMOS, parallel PMOS, sel on the outer column
        set cols [list $n0 [expr {$n0 + 0.82}] [expr {$n0 + 1.64}]]
        capture_strongarm_mos n $cols 1.05 0.5 0.13 {1}
        capture_strongarm_mos p $cols 2.55 0.5 0.13
        set ub [expr {$n0 + 0.41}]
        set ua [expr {$n0 + 1.23}]
        foreach gt [list $ub $ua] {
            capture_strongarm_finger $gt 0.13 0.58 1.05
            capture_strongarm_finger $gt 0.13 1.55 2.55
            capture_strongarm_finger $gt 0.13 3.05 3.23
            capture_strongarm_polycontact $gt 0.73
            capture_strongarm_via $gt 0.73
        }
        capture_strongarm_column $n0 0.20 1.53
        capture_strongarm_column [expr {$n0 + 1.64}] 1.07 2.13
        capture_strongarm_column $n0 1.97 3.03
        capture_strongarm_column [expr {$n0 + 0.82}] 2.57 4.05
        capture_strongarm_column [expr {$n0 + 1.64}] 1.97 3.03
        capture_strongarm_hwire metal1 $n0 $c0 2.05 0.16

        # gate inputs from the channel below
        foreach {gt net} [list $ub $signnet $ua $trimnet] {
            set tv [expr {[capture_strongarm_track $g $net] - $base1}]
            capture_strongarm_vwire metal2 $gt [expr {$tv - 0.15}] 0.73
            capture_strongarm_via $gt $tv 0
        }

        # first inverter, m fingers, gate pad over its first column
        capture_strongarm_inverter $c0 $m
        capture_strongarm_via $and 2.05
        capture_strongarm_vwire metal2 $and 2.05 \
            [expr {[capture_strongarm_capline $g and $bit] - $base1 + 0.15}]
    }

    # upper tier: second inverter per bank, mirrored about the strap
    capture_strongarm_frame $side $base2 -1
    $r metal1 $ulo 0 $uhi 0.40
    $r nwell $ulo 2.05 $uhi 4.15
    foreach bit $order {
        set s [dict get $g slice$bit]
        dict with s {}
        capture_strongarm_inverter $and $m
        capture_strongarm_via $and 2.05
        capture_strongarm_via $en 2.05
        capture_strongarm_frame $side 0 1
        capture_strongarm_vwire metal2 $en [expr {$base2 - 2.05}] \
            [expr {[capture_strongarm_capline $g en $bit] + 0.15}]
        capture_strongarm_frame $side $base2 -1
    }

    # lower supply strap ties to substrate along the rail side
    capture_strongarm_frame $side 0 1
    $r metal1 $ulo $base2 $uhi [expr {$base2 + 0.35}]
    $r psubdiff $bank0 [expr {$base2 + 0.05}] $bankend [expr {$base2 + 0.35}]
    capture_strongarm_cut psubdiffcont [expr {$bank0 + 0.07}] [expr {$base2 + 0.12}] \
        [expr {$bankend - 0.07}] [expr {$base2 + 0.28}]
    $r psubdiff $bank0 [expr {$base1 + 0.05}] $bankend [expr {$base1 + 0.35}]
    capture_strongarm_cut psubdiffcont [expr {$bank0 + 0.07}] [expr {$base1 + 0.12}] \
        [expr {$bankend - 0.07}] [expr {$base1 + 0.28}]

    # capacitor arrays beside the core: own enable on the own
    # integrator, inverted select on the other integrator
    capture_strongarm_caparray $g $side en
    capture_strongarm_caparray $g $side and

    # supply drops at the outer end
    capture_strongarm_frame $side 0 1
    capture_strongarm_vwire metal2 $vdddrop [expr {$base1 + 3.85}] [expr {$height - 0.65}]
    capture_strongarm_via $vdddrop [expr {$base1 + 4.05}] 0
    capture_strongarm_railvia $vdddrop [expr {$height - 0.645}] [expr {$height - 0.60}]
    capture_strongarm_vwire metal2 $vssdrop 0.65 [expr {$base2 + 0.40}]
    capture_strongarm_railvia $vssdrop 0.645 0.60
    capture_strongarm_via $vssdrop [expr {$base1 + 0.15}] 0
    capture_strongarm_via $vssdrop [expr {$base2 + 0.20}] 0
}

# CMOS inverter of m fingers from column c0: sources on even columns,
# drains joined at the gate-bar height, gate pad over column c0.
# Frame v: N row 1.05 to 1.55, P row 2.55 to 3.55, strap at 3.95.
proc capture_strongarm_inverter {c0 m} {
    set cols {}
    for {set i 0} {$i <= $m} {incr i} {lappend cols [expr {$c0 + 0.51 * $i}]}
    set gates [capture_strongarm_mos n $cols 1.05 0.5 0.13]
    capture_strongarm_mos p $cols 2.55 1.0 0.13
    foreach gt $gates {
        capture_strongarm_finger $gt 0.13 0.87 1.05
        capture_strongarm_finger $gt 0.13 1.55 2.55
        capture_strongarm_finger $gt 0.13 3.55 3.73
    }
    capture_strongarm_rect poly $c0 1.985 [lindex $gates end] 2.115
    capture_strongarm_rect poly [expr {$c0 - 0.15}] 1.90 [expr {[lindex $gates 0] + 0.065}] 2.20
    capture_strongarm_polycontact $c0 2.05
    for {set i 0} {$i <= $m} {incr i} {
        set c [lindex $cols $i]
        if {$i % 2 == 0} {
            capture_strongarm_column $c 0.20 1.53
            capture_strongarm_column $c 2.57 4.05
        } else {
            capture_strongarm_column $c 1.07 3.53
        }
    }
    set last [expr {$m % 2 ? $m : $m - 1}]
    capture_strongarm_hwire metal1 [lindex $cols 1] [lindex $cols $last] 2.05 0.16
}

# Strap height of a bank's capacitors.  The largest bank sits below
# its bar, the others above it.
proc capture_strongarm_capline {g kind bit} {
    set bar [dict get $g [expr {$kind eq "en" ? "bar2" : "bar1"}]]
    set offset [expr {[dict get $g reach] + [dict get $g capw] / 2.0}]
    return [expr {$bit == 4 ? $bar - $offset : $bar + $offset}]
}

# Bank islands along one strap line, each pushed inward as far as its
# neighbour allows while its strap still reaches the bank's column.
proc capture_strongarm_islands {g kind bits} {
    set umin [expr {[dict get $g bank0] + 0.15}]
    set pitch [expr {[dict get $g capl] + 0.38}]
    set islands {}
    foreach bit $bits {
        set s [dict get $g slice$bit]
        set m [dict get $s m]
        set target [dict get $s $kind]
        set first [expr {max($umin, $target - $pitch * $m)}]
        set last [expr {$first + $pitch * $m}]
        set strapend [expr {max($last + 0.08, $target + 0.15)}]
        lappend islands [list $bit $first $m $target $strapend]
        set umin [expr {max($last + 0.51, $strapend + 0.26)}]
    }
    return $islands
}

# Two rows of MOS capacitors on one poly bar beside the core.  The
# bank nets run out to the islands on their own straps, so the
# integrator stays short.
proc capture_strongarm_caparray {g side kind} {
    dict with g {}
    set r capture_strongarm_rect
    if {$kind eq "en"} {
        set bar $bar2
        set link 2.44
        capture_strongarm_vwire metal2 $link [expr {$base1 + 10.20}] [expr {$bar + 0.15}]
        set dinet [expr {$side < 0 ? "di_p" : "di_n"}]
    } else {
        set bar $bar1
        set link [dict get $g link2]
        set dinet [expr {$side < 0 ? "di_n" : "di_p"}]
    }
    capture_strongarm_frame $side 0 1

    set rows [list [capture_strongarm_islands $g $kind {4}] -1 \
        [capture_strongarm_islands $g $kind {0 1 2 3}] 1]
    set ubus 0
    foreach {islands dir} $rows {
        foreach island $islands {
            lassign $island bit first m target strapend
            set line [capture_strongarm_capline $g $kind $bit]
            set v0 [expr {$dir > 0 ? $bar + $reach : $bar - $reach - $capw}]
            set cols {}
            for {set i 0} {$i <= $m} {incr i} {
                lappend cols [expr {$first + ($capl + 0.38) * $i}]
            }
            set gates [capture_strongarm_mos n $cols $v0 $capw $capl]
            foreach gt $gates {
                capture_strongarm_finger $gt $capl [expr {$bar + $dir * 0.15}] \
                    [expr {$bar + $dir * $reach}]
                capture_strongarm_finger $gt $capl [expr {$bar + $dir * ($reach + $capw)}] \
                    [expr {$bar + $dir * ($reach + $capw + 0.18)}]
            }
            $r metal1 [expr {$first - 0.08}] [expr {$line - 0.13}] $strapend \
                [expr {$line + 0.13}]
            capture_strongarm_via $target $line 0
            set ubus [expr {max($ubus, [lindex $cols end])}]
        }
    }

    # Feed the bar from its inner end only.  A Metal1 bus along it
    # would couple to the bank straps on both sides, while the bare
    # silicided bar adds only about 0.4 kOhm to its far end.
    $r poly $bank0 [expr {$bar - 0.15}] $ubus [expr {$bar + 0.15}]
    $r metal1 [expr {min($link - 0.15, $bank0 + 0.05)}] [expr {$bar - 0.15}] \
        [expr {max($link + 0.15, $bank0 + 0.35)}] [expr {$bar + 0.15}]
    capture_strongarm_cut polycont [expr {$bank0 + 0.12}] [expr {$bar - 0.08}] \
        [expr {$bank0 + 0.28}] [expr {$bar + 0.08}]
    capture_strongarm_via $link $bar 0

    # the other integrator arrives on its channel track
    if {$kind eq "and"} {
        set tv [capture_strongarm_track $g $dinet]
        capture_strongarm_vwire metal2 $link [expr {$tv - 0.15}] [expr {$bar + 0.15}]
        capture_strongarm_via $link $tv 0
    }
}

# ------------------------------------------------------------------
# Sign inverter, channel tracks, rails and pins
# ------------------------------------------------------------------
proc capture_strongarm_draw {} {
    set g [capture_strongarm_geometry]
    dict with g {}
    set ::capture_strongarm_axis $axis
    set ::capture_strongarm_cuts {}
    set r capture_strongarm_rect

    load capture_strongarm
    select top cell
    erase *
    erase labels

    foreach side {-1 1} {
        capture_strongarm_core $g $side
        capture_strongarm_half $g $side
    }

    # core strap joins the lower straps of both halves
    capture_strongarm_frame 1 $base1 1
    $r metal1 [expr {-$bank0}] 0 $bank0 0.30
    $r psubdiff -3.0 0.05 -1.2 0.35
    $r psubdiff 1.2 0.05 3.0 0.35
    capture_strongarm_cut psubdiffcont -2.93 0.12 -1.27 0.28
    capture_strongarm_cut psubdiffcont 1.27 0.12 2.93 0.28
    foreach u {-1.60 1.60} {
        capture_strongarm_frame 1 0 1
        capture_strongarm_vwire metal2 $u 0.65 [expr {$base1 + 0.20}]
        capture_strongarm_railvia $u 0.645 0.60
        capture_strongarm_via $u [expr {$base1 + 0.15}] 0
    }

    # clock up the axis to the precharge gates
    capture_strongarm_frame 1 $base1 1
    capture_strongarm_polycontact 0 11.96
    capture_strongarm_via 0 11.96
    capture_strongarm_vwire metal2 0 0.73 11.96

    # sign inverter beyond the n chain
    capture_strongarm_frame 1 $base1 1
    capture_strongarm_inverter $signc0 1
    set tv [expr {[capture_strongarm_track $g {trim[5]}] - $base1}]
    capture_strongarm_via $signc0 2.05
    capture_strongarm_vwire metal2 $signc0 [expr {$tv - 0.15}] 2.05
    capture_strongarm_via $signc0 $tv 0
    set out [expr {$signc0 + 0.51}]
    set tv [expr {[capture_strongarm_track $g sign_b] - $base1}]
    capture_strongarm_via $out 2.05
    capture_strongarm_vwire metal2 $out [expr {$tv - 0.15}] 2.05
    capture_strongarm_via $out $tv 0
    set ustrap [expr {$signc0 + 0.80}]
    $r metal1 $bankend 0 $ustrap 0.30
    $r metal1 $bankend 3.85 $ustrap 4.25
    $r nwell $bankend 2.05 [expr {$ustrap + 0.30}] 4.50
    $r psubdiff [expr {$signc0 - 0.30}] 0.05 $ustrap 0.35
    capture_strongarm_cut psubdiffcont [expr {$signc0 - 0.23}] 0.12 [expr {$ustrap - 0.07}] 0.28
    $r nsubdiff [expr {$signc0 - 0.30}] 3.90 $ustrap 4.20
    capture_strongarm_cut nsubdiffcont [expr {$signc0 - 0.23}] 3.97 [expr {$ustrap - 0.07}] 4.13

    # channel tracks, each from its leftmost to its rightmost drop
    capture_strongarm_frame 1 0 1
    set outer [expr {$bankend - 0.10}]
    foreach net $tracks {
        set v [capture_strongarm_track $g $net]
        switch -exact -- $net {
            di_p    {set span [list -2.44 $link2]}
            di_n    {set span [list [expr {-$link2}] 2.44]}
            sign_b  {set span [list 0 [expr {$signc0 + 0.51}]]}
            {trim[5]} {set span [list [expr {-$outer}] $signc0]}
            default {set span [list [expr {-$outer}] $outer]}
        }
        lassign $span ua ub
        capture_strongarm_hwire metal1 [expr {$ua - 0.15}] [expr {$ub + 0.15}] $v $trackwidth
    }

    # trim pins straddle the axis, staggered over their tracks
    set i 0
    foreach net {trim[0] trim[1] trim[2] trim[3] trim[4] trim[5]} {
        set v [capture_strongarm_track $g $net]
        capture_strongarm_via [expr {$i % 2 ? 0.40 : -0.40}] $v 0
        incr i
    }

    foreach cut $::capture_strongarm_cuts {
        capture_strongarm_paint {*}$cut
    }

    # rails
    capture_strongarm_paint metal1 0 0 $width 0.6
    capture_strongarm_paint metal1 0 [expr {$height - 0.6}] $width $height

    # pins
    set index 1
    set pins [capture_strongarm_pins]
    foreach name {inp inn clk outp outn trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]} {
        lassign [dict get $pins $name] x y
        capture_strongarm_paint metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
        set class [expr {$name in {outp outn} ? "output" : "input"}]
        capture_strongarm_port $name metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}] $index $class signal
        incr index
    }
    capture_strongarm_port vdd metal1 0 [expr {$height - 0.6}] $width $height $index \
        inout power
    capture_strongarm_port vss metal1 0 0 $width 0.6 [incr index] inout ground
    save capture_strongarm
}

proc capture_strongarm_port {name layer x1 y1 x2 y2 index class use} {
    box values [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# ------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------
proc capture_strongarm_pins {} {
    set g [capture_strongarm_geometry]
    dict with g {}
    set pins {}
    dict set pins inp  [list [expr {$axis - 1.02}] [expr {$base1 + 5.91}]]
    dict set pins inn  [list [expr {$axis + 1.02}] [expr {$base1 + 5.91}]]
    dict set pins clk  [list $axis [expr {$base1 + 11.96}]]
    dict set pins outp [list [expr {$axis - 1.31}] [expr {$base1 + 10.90}]]
    dict set pins outn [list [expr {$axis + 1.31}] [expr {$base1 + 10.90}]]
    set i 0
    foreach net {trim[0] trim[1] trim[2] trim[3] trim[4] trim[5]} {
        set v [capture_strongarm_track $g $net]
        set u [expr {$i % 2 ? 0.40 : -0.40}]
        dict set pins $net [list [expr {$axis + $u}] $v]
        incr i
    }
    foreach name [dict keys $pins] {
        lassign [dict get $pins $name] x y
        dict set pins $name [list [format %.3f $x] [format %.3f $y]]
    }
    return $pins
}
