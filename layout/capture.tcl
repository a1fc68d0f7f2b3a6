# ------------------------------------------------------------------
# capture.tcl  Capture cell top: leaf placement and wiring
# ------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
source [file join $here capture_draw.tcl]

namespace eval capture {
    variable leaves {follower clock_buffer strongarm sr_latch latch}
    variable missing {}
    variable size
    variable pins
    variable placed
    variable axis
}

# ------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------
# A leaf that fails to draw, or draws outside the contract's box, is
# left out and named in the log; the floorplan then takes its planned
# size so that the rest can still be placed and checked around it.
set capture::planned {
    follower     {0 0 33.5 17.9}
    clock_buffer {0 0 20.4 14.3}
    strongarm    {0 0 80.08 17.78}
    sr_latch     {0 0 6.3 4.0}
    latch        {0 0 7.82 4.65}
}
foreach leaf $capture::leaves {
    if {[catch {
        source [file join $here capture_$leaf.tcl]
        set capture::pins($leaf) [capture_${leaf}_pins]
        capture_${leaf}_draw
        load capture_$leaf
        select top cell
        set bounds [lmap value [box values] {expr {double($value)}}]
        select clear
        lassign $bounds x1 y1 x2 y2
        if {abs($x1) > 0.001 || abs($y1) > 0.001 || $x2 > 200 || $y2 > 200} {
            error "bounding box $bounds is not the contract's"
        }
        set capture::size($leaf) $bounds
    } message]} {
        puts "capture: leaf $leaf left out: $message"
        lappend capture::missing $leaf
        set capture::size($leaf) [dict get $capture::planned $leaf]
    }
}

# Pin centre of a placed instance, in the top's coordinates
proc capture::pin {instance name} {
    variable placed
    variable pins
    variable size
    lassign [dict get $placed $instance] leaf x y flip
    lassign [dict get $pins($leaf) $name] px py
    if {$flip} {
        set px [expr {[lindex $size($leaf) 2] - $px}]
    }
    list [expr {$x + $px}] [expr {$y + $py}]
}

proc capture::px {instance name} {
    lindex [pin $instance $name] 0
}

proc capture::py {instance name} {
    lindex [pin $instance $name] 1
}

proc capture::width {leaf} {
    variable size
    lindex $size($leaf) 2
}

proc capture::height {leaf} {
    variable size
    lindex $size($leaf) 3
}

# Mirror image about the axis between the halves
proc capture::mx {x} {
    variable axis
    expr {2.0 * $axis - $x}
}

proc capture::place {instance leaf x y {flip 0}} {
    variable placed
    variable missing
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    dict set placed $instance [list $leaf $x $y $flip]
    if {$leaf in $missing} {
        return
    }
    box ${x}um ${y}um ${x}um ${y}um
    if {$flip} {
        getcell capture_$leaf h
    } else {
        getcell capture_$leaf
    }
    identify $instance
    select clear
}

# Wires 0.3 um wide, by their centre lines
proc capture::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    capture_draw::rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc capture::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    capture_draw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Metal3 and Metal4 path from a leaf pin: up or down on Metal3 to y,
# across on Metal4 to x, and on Metal3 to the other pin
proc capture::link {from to y} {
    lassign $from x1 y1
    lassign $to x2 y2
    capture_draw::via 2 $x1 $y1
    vwire metal3 $x1 $y1 $y
    capture_draw::via 3 $x1 $y
    hwire metal4 $y $x1 $x2
    capture_draw::via 3 $x2 $y
    vwire metal3 $x2 $y $y2
    capture_draw::via 2 $x2 $y2
}

proc capture::port_label {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# Three rows, mirror images about the axis: the followers side by side
# at the input, the samplers above them, then each half's stub buffer
# over its sampler's clock pin with the SR latch and retiming latches
# towards the axis. The F half's third latch sits outside its buffer.
capture_draw::start capture_cell
set margin 2.0
set gap    2.0
set capture::axis [expr {$margin + [capture::width strongarm] + $gap / 2.0}]
set axis $capture::axis
set cell_width [expr {2.0 * $axis}]

set row_a 2.0
set row_b [expr {$row_a + [capture::height follower] + 2.0}]
set row_c [expr {$row_b + [capture::height strongarm] + 3.0}]

# samplers and followers
capture::place xsa_r strongarm $margin $row_b
capture::place xsa_f strongarm [expr {$axis + $gap / 2.0}] $row_b 1
capture::place xfol_r follower [expr {$axis - $gap / 2.0 - [capture::width follower]}] $row_a
capture::place xfol_f follower [expr {$axis + $gap / 2.0}] $row_a 1

# stub buffers centred on their samplers' clock pins
set buffer_x [expr {[capture::px xsa_r clk] - [capture::width clock_buffer] / 2.0}]
capture::place xstub_r clock_buffer $buffer_x $row_c
capture::place xstub_f clock_buffer [expr {[capture::mx $buffer_x] - [capture::width clock_buffer]}] $row_c 1

# SR latches and retiming latches towards the axis
set x [expr {$buffer_x + [capture::width clock_buffer] + $gap}]
capture::place xsr_r sr_latch $x $row_c
capture::place xsr_f sr_latch [expr {[capture::mx $x] - [capture::width sr_latch]}] $row_c 1
set x [expr {$x + [capture::width sr_latch] + $gap}]
capture::place xff_r_master latch $x $row_c
capture::place xff_f_first latch [expr {[capture::mx $x] - [capture::width latch]}] $row_c 1
set x [expr {$x + [capture::width latch] + $gap}]
capture::place xff_r_slave latch $x $row_c
capture::place xff_f_second latch [expr {[capture::mx $x] - [capture::width latch]}] $row_c 1
if {$x + [capture::width latch] > $axis - $gap / 2.0} {
    error "capture: the R half's latches cross the axis"
}
set x [expr {[capture::mx $buffer_x] + $gap}]
capture::place xff_f_third latch $x $row_c

# ------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------
# Each row's rails are joined in Metal1 and run out to two Metal3
# straps a side, vss outside vdd.
set vss_strap 0.75
set vdd_strap 1.55
set top_edge [expr {$row_c + [capture::height clock_buffer]}]
set rails [list \
    vss $row_a vss $row_b vss $row_c \
    vdd [expr {$row_a + [capture::height follower] - 0.6}] \
    vdd [expr {$row_b + [capture::height strongarm] - 0.6}] \
    vdd [expr {$top_edge - 0.6}]]
foreach {net y} $rails {
    set strap [set ${net}_strap]
    set y_mid [expr {$y + 0.3}]
    if {$net eq "vdd" && $y > $row_c} {
        # the buffers' rails alone reach the top row's edges
        capture_draw::rect metal1 [expr {$strap - 0.25}] $y $buffer_x [expr {$y + 0.6}]
        capture_draw::rect metal1 [capture::mx $buffer_x] $y [capture::mx [expr {$strap - 0.25}]] [expr {$y + 0.6}]
    } else {
        capture_draw::rect metal1 [expr {$strap - 0.25}] $y [capture::mx [expr {$strap - 0.25}]] [expr {$y + 0.6}]
    }
    foreach strap_x [list $strap [capture::mx $strap]] {
        capture_draw::stack 1 3 $strap_x $y_mid
    }
}
foreach {net y1 y2} [list \
    vss [expr {$row_a + 0.3}] [expr {$row_c + 0.3}] \
    vdd [expr {$row_a + [capture::height follower] - 0.3}] [expr {$top_edge - 0.3}]] {
    set strap [set ${net}_strap]
    foreach strap_x [list $strap [capture::mx $strap]] {
        capture::vwire metal3 $strap_x $y1 $y2 0.5
    }
    capture::port_label $net metal3 $strap [expr {($y1 + $y2) / 2.0}]
}

# top row: the latches' and SR latches' vdd rails reach the buffers'
# through Metal1 in the gaps between them
set latch_vdd [expr {$row_c + [capture::height latch] - 0.6}]
set sr_vdd    [expr {$row_c + [capture::height sr_latch] - 0.6}]
set buffer_right [expr {$buffer_x + [capture::width clock_buffer]}]
set sr_x     [lindex [dict get $capture::placed xsr_r] 1]
set master_x [lindex [dict get $capture::placed xff_r_master] 1]
set slave_x  [lindex [dict get $capture::placed xff_r_slave] 1]
foreach {x1 x2 y1 y2} [list \
    $buffer_right $sr_x $sr_vdd [expr {$top_edge}] \
    [expr {$sr_x + [capture::width sr_latch]}] $master_x $sr_vdd [expr {$latch_vdd + 0.6}] \
    [expr {$master_x + [capture::width latch]}] $slave_x $latch_vdd [expr {$latch_vdd + 0.6}]] {
    capture_draw::rect metal1 $x1 $y1 $x2 $y2
    capture_draw::rect metal1 [capture::mx $x2] $y1 [capture::mx $x1] $y2
}
set third_x [lindex [dict get $capture::placed xff_f_third] 1]
capture_draw::rect metal1 [capture::mx $buffer_x] $latch_vdd $third_x $top_edge

# ------------------------------------------------------------------
# Input: amplifier outputs to both followers
# ------------------------------------------------------------------
# The two buses run under the followers' input pins on Metal4 and come
# in from the bottom edge in the gap between the followers.
set amp_p_y [expr {[capture::py xfol_r inp] - 2.0}]
set amp_n_y [expr {[capture::py xfol_r inp] - 3.0}]
foreach {net y pin entry} [list \
    amp_p $amp_p_y inp [expr {$axis - 0.6}] \
    amp_n $amp_n_y inn [expr {$axis + 0.6}]] {
    capture::hwire metal4 $y [capture::px xfol_r $pin] [capture::px xfol_f $pin]
    foreach instance {xfol_r xfol_f} {
        lassign [capture::pin $instance $pin] x pin_y
        capture_draw::via 2 $x $pin_y
        capture::vwire metal3 $x $pin_y $y
        capture_draw::via 3 $x $y
    }
    capture::vwire metal3 $entry 0.6 $y
    capture_draw::via 3 $entry $y
    capture::port_label $net metal3 $entry 1.0
}

# ------------------------------------------------------------------
# Follower outputs to the samplers
# ------------------------------------------------------------------
# Both wires of a half have equal length and four vias each: the one
# with the shorter run overshoots its sampler pin and comes back down.
set low_y [expr {$row_a + [capture::height follower] + 1.0}]
foreach {half follower sampler} {r xfol_r xsa_r f xfol_f xsa_f} {
    set run_p [expr {abs([capture::px $follower outp] - [capture::px $sampler inp])}]
    set run_n [expr {abs([capture::px $follower outn] - [capture::px $sampler inn])}]
    set over [expr {abs($run_n - $run_p) / 2.0}]
    set high_y [expr {[capture::py $sampler inp] + $over}]
    if {$run_p < $run_n} {
        capture::link [capture::pin $follower outp] [capture::pin $sampler inp] $high_y
        capture::link [capture::pin $follower outn] [capture::pin $sampler inn] $low_y
    } else {
        capture::link [capture::pin $follower outp] [capture::pin $sampler inp] $low_y
        capture::link [capture::pin $follower outn] [capture::pin $sampler inn] $high_y
    }
}

# ------------------------------------------------------------------
# Decisions to the SR latches
# ------------------------------------------------------------------
set top_b [expr {$row_b + [capture::height strongarm]}]
foreach {sampler latch} {xsa_r xsr_r xsa_f xsr_f} {
    capture::link [capture::pin $sampler outp] [capture::pin $latch s] [expr {$top_b + 0.7}]
    capture::link [capture::pin $sampler outn] [capture::pin $latch r] [expr {$top_b + 1.4}]
}

# ------------------------------------------------------------------
# Strobe trunk
# ------------------------------------------------------------------
# clk runs on Metal5 at the buffers' input pins and clkb on Metal4 one
# micron above; both enter from the top edge beside the axis.
set clk_y  [capture::py xstub_r inp]
set clkb_y [expr {$clk_y + 1.0}]
capture::hwire metal5 $clk_y [capture::px xstub_r inp] [capture::px xstub_f inp]
foreach instance {xstub_r xstub_f} {
    capture_draw::stack 2 5 {*}[capture::pin $instance inp]
}
capture::hwire metal4 $clkb_y [capture::px xstub_r inn] [capture::px xstub_f inn]
foreach instance {xstub_r xstub_f} {
    lassign [capture::pin $instance inn] x y
    capture_draw::via 2 $x $y
    capture::vwire metal3 $x $y $clkb_y
    capture_draw::via 3 $x $clkb_y
}
set entry_top [expr {$top_edge + 0.5}]
capture::vwire metal5 [expr {$axis - 0.5}] $clk_y $entry_top
capture::vwire metal5 [expr {$axis + 0.5}] $clkb_y $entry_top
capture_draw::via 4 [expr {$axis + 0.5}] $clkb_y
capture::port_label clk metal5 [expr {$axis - 0.5}] $entry_top
capture::port_label clkb metal5 [expr {$axis + 0.5}] $entry_top

# ------------------------------------------------------------------
# Stubs
# ------------------------------------------------------------------
# Sampler stubs: from the output that clocks the sampler, down on
# Metal3, 1.2 um across on Metal4 to the buffer's axis, and down to the
# clock pin. Sampler R takes ck_r and sampler F takes ckb_f.
set stub_y [expr {$row_c - 0.7}]
foreach {buffer output sampler} {xstub_r outp xsa_r xstub_f outn xsa_f} {
    lassign [capture::pin $buffer $output] x y
    capture_draw::via 2 $x $y
    capture::vwire metal3 $x $y $stub_y
    capture_draw::via 3 $x $stub_y
    lassign [capture::pin $sampler clk] clock_x clock_y
    capture::hwire metal4 $stub_y $x $clock_x
    capture_draw::via 3 $clock_x $stub_y
    capture::vwire metal3 $clock_x $stub_y $clock_y
    capture_draw::via 2 $clock_x $clock_y
}

# Latch stubs: each buffer output rises to its own Metal4 line and
# drops to the latch pins. The line from the output farther from the
# latches is the longer by the pins' spacing, so the other one gets a
# jog of half that spacing up and down: every stub then has its twin
# of equal length and vias in the other half.
set line_low  [expr {$row_c + 9.0}]
set line_high [expr {$row_c + 10.2}]
set jog 1.2
proc capture::stub {buffer output y drops jog_x jog} {
    lassign [capture::pin $buffer $output] x pin_y
    capture_draw::via 2 $x $pin_y
    capture::vwire metal3 $x $pin_y $y
    capture_draw::via 3 $x $y
    set far $x
    foreach drop $drops {
        lassign $drop instance name
        lassign [capture::pin $instance $name] drop_x drop_y
        capture_draw::via 3 $drop_x $y
        capture::vwire metal3 $drop_x $y $drop_y
        capture_draw::via 2 $drop_x $drop_y
        if {abs($drop_x - $x) > abs($far - $x)} {
            set far $drop_x
        }
    }
    if {$jog == 0} {
        capture::hwire metal4 $y $x $far
        return
    }
    # jog on Metal4 itself, so that it adds no via
    set jog_y [expr {$y + $jog}]
    set jog_x2 [expr {$jog_x + ($far > $x ? 0.9 : -0.9)}]
    capture::hwire metal4 $y $x $jog_x
    capture::vwire metal4 $jog_x $y $jog_y
    capture::hwire metal4 $jog_y $jog_x $jog_x2
    capture::vwire metal4 $jog_x2 $jog_y $y
    capture::hwire metal4 $y $jog_x2 $far
}
set jog_x [expr {[capture::px xsr_r r] + 0.6}]
capture::stub xstub_r outp $line_low \
    {{xff_r_master clk} {xff_r_slave clkb}} 0 0
capture::stub xstub_r outn $line_high \
    {{xff_r_master clkb} {xff_r_slave clk}} $jog_x $jog
capture::stub xstub_f outn $line_low \
    {{xff_f_first clk} {xff_f_second clkb}} [capture::mx $jog_x] -$jog
capture::stub xstub_f outp $line_high \
    {{xff_f_first clkb} {xff_f_second clk}} 0 0

# the F half's third latch, outside its buffer
capture::stub xstub_f outn $line_low {{xff_f_third clk}} 0 0
capture::stub xstub_f outp $line_high {{xff_f_third clkb}} 0 0

# The R half has no third latch. Its stub nets get open branches as
# long as those to the F half's third latch, so that the wire on each
# net equals that on its twin; only the latch's gates stay unmatched.
foreach {r_output f_output y f_pin} [list outp outn $line_low clk outn outp $line_high clkb] {
    set run [expr {abs([capture::px xff_f_third $f_pin] - [capture::px xstub_f $f_output])}]
    set x [capture::px xstub_r $r_output]
    set end_x [expr {$x - $run}]
    capture::hwire metal4 $y $x $end_x
    capture_draw::via 3 $end_x $y
    capture::vwire metal3 $end_x $y [capture::py xff_f_third $f_pin]
}

# ------------------------------------------------------------------
# Retiming chains and reset
# ------------------------------------------------------------------
set data_y  [expr {$row_c + 6.3}]
set reset_y [expr {$row_c + 7.0}]
set long_y  [expr {$row_c + 12.4}]
foreach {from to y} [list \
    {xsr_r q} {xff_r_master d} $data_y \
    {xff_r_master q} {xff_r_slave d} $data_y \
    {xsr_f q} {xff_f_first d} $data_y \
    {xff_f_first q} {xff_f_second d} $data_y \
    {xff_f_second q} {xff_f_third d} $long_y] {
    capture::link [capture::pin {*}$from] [capture::pin {*}$to] $y
}

set latches {xff_r_master xff_r_slave xff_f_first xff_f_second xff_f_third}
set reset_x [lmap instance $latches {capture::px $instance rst}]
capture::hwire metal4 $reset_y [tcl::mathfunc::min {*}$reset_x] [tcl::mathfunc::max {*}$reset_x]
foreach instance $latches {
    lassign [capture::pin $instance rst] x y
    capture_draw::via 3 $x $reset_y
    capture::vwire metal3 $x $reset_y $y
    capture_draw::via 2 $x $y
}
capture::port_label rst metal4 $axis $reset_y

# ------------------------------------------------------------------
# Ports on the leaves' pins
# ------------------------------------------------------------------
foreach {port instance pin} {r xff_r_slave q f xff_f_third q} {
    lassign [capture::pin $instance $pin] x y
    capture_draw::via 2 $x $y
    capture::port_label $port metal3 $x $y
}
foreach {half sampler} {r xsa_r f xsa_f} {
    foreach bit {5 4 3 2 1 0} {
        lassign [capture::pin $sampler trim\[$bit\]] x y
        capture_draw::via 2 $x $y
        capture::port_label trim_$half$bit metal3 $x $y
    }
}

# probe ports, where benches look into the cell
foreach {net instance pin} {
    sp_r xfol_r outp sn_r xfol_r outn sp_f xfol_f outp sn_f xfol_f outn
    ck_r xstub_r outp ckb_r xstub_r outn ck_f xstub_f outp ckb_f xstub_f outn
    hold_r xsr_r q hold_f xsr_f q
} {
    capture::port_label $net metal3 {*}[capture::pin $instance $pin]
}

# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------
capture_draw::finish capture_cell
gds write capture_cell_raw.gds
if {[llength $capture::missing]} {
    puts "capture: wrote without [join $capture::missing {, }]"
} else {
    puts "capture: wrote"
}
puts [format "capture: cell %.3f x %.3f um" $cell_width [expr {$top_edge}]]
quit -noprompt
