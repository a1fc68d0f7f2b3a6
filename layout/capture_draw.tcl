# ------------------------------------------------------------------
# capture_draw.tcl  Drawing helpers shared by the capture cells
# ------------------------------------------------------------------
namespace eval capture_draw {}

# A box in microns on the 5 nm grid
proc capture_draw::rect {layer x1 y1 x2 y2} {
    set x1 [expr {round($x1 * 200) / 200.0}]
    set y1 [expr {round($y1 * 200) / 200.0}]
    set x2 [expr {round($x2 * 200) / 200.0}]
    set y2 [expr {round($y2 * 200) / 200.0}]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A device from the kit's generator, lower-left corner of its Magic
# bounding box at (x, y); flip mirrors it left to right
proc capture_draw::device {name type x y params {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$params
    select cell $name
    if {$flip} {
        sideways
    }
    set bounds [box values]
    select clear
    return [lmap value $bounds {expr {$value}}]
}

# Via1 centred on (x, y), with its metal grown to meet the endcap rules
proc capture_draw::via1 {x y {m1 0.3} {m2 0.3}} {
    set half [expr {$m1 / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$m2 / 2.0}]
    rect metal2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via between metal n and n+1 (n from 2 to 4) centred on (x, y)
proc capture_draw::via {n x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    foreach layer [list metal$n metal[expr {$n + 1}]] {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stack of vias from metal low to metal high centred on (x, y)
proc capture_draw::stack {low high x y} {
    for {set n $low} {$n < $high} {incr n} {
        if {$n == 1} {
            via1 $x $y 0.4 0.4
        } else {
            via $n $x $y
        }
    }
}

# Substrate tap row: diffusion with a contact row, covered by Metal1
proc capture_draw::ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# N-well tap: diffusion with contacts, covered by Metal1
proc capture_draw::ntap {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsubdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# Labelled port on a pad of the given metal, centred on (x, y)
proc capture_draw::pin {name layer x y {size 0.6}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Supply rails of a leaf, 0.6 um tall, full width
proc capture_draw::rails {width height} {
    rect metal1 0 0 $width 0.6
    rect metal1 0 [expr {$height - 0.6}] $width $height
    foreach {net y} [list vss 0.3 vdd [expr {$height - 0.3}]] {
        box [expr {$width / 2.0}]um ${y}um [expr {$width / 2.0}]um ${y}um
        label $net c metal1
        select area label
        port make
        select clear
    }
}

# Fresh cell in the current session; a copy left on disk by an earlier
# run would be read back with subcells that no longer exist
proc capture_draw::start {cell} {
    file delete -force $cell.mag
    load $cell -silent
    box values 0 0 0 0
    drc off
}

# Cell and its generated devices written beside the script's output
proc capture_draw::finish {cell} {
    load $cell
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    writeall force {*}$cells
}
