# ------------------------------------------------------------------
# lane_deck.tcl  Transistor lane deck and its received bits
# ------------------------------------------------------------------
# Sourced by lane.tcl and margin.tcl. The deck procedures read the
# settings below and the caller's globals: root, header, netlist,
# workdir, vdd, strobe_code, swap, vref_code, trim_r and trim_f.

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
set ui            833.333e-12
set period600     [expr {2 * $ui}]
set word300       [expr {4 * $ui}]
# The strobe path sets the step limit. Against a 10 ps limit its
# sampler clocks arrive 10 ps late at 20 ps and 46 ps late at 40 ps,
# while the pad moves by 1 ps and 5 ps. A reltol of 2e-3 moves no
# crossing by more than 1 ps and saves 8 % of the Newton iterations.
set step          5e-12
set max_step      20e-12
set reltol        2e-3
set settle_bits   16
set compare_bits  128
set tail_bits     6
set aggressor_offsets {42 85}

# the lane's victim is DQ1 of byte 0
set byte          0
set victim_wire   1

# serial position of each 1:4 tree output within a word
set tree_order    {0 1 2 3}

# clocks and resets in the deck
set clock_start   0.5e-9
set tx_reset_end  6.0e-9
set rx_reset_end  14.0e-9

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
proc serial_bits {count offset} {
    lane::pattern_from [measure::prbs7 127] $offset $count
}

# Stimulus sources are B sources. ngspice puts a breakpoint at every
# corner of a V source's pwl or pulse and restarts the step there at a
# tenth of the step limit, which cost over a quarter of the time
# points. A B source sets none, and its last point lies past the end
# of the run.
proc stimulus {name node points stop} {
    if {[lindex $points end-1] < $stop} {
        lappend points [format %.5e [expr {$stop + 1e-9}]] [lindex $points end]
    }
    return "b$name $node 0 v=pwl(time, [join $points {, }])\n"
}

# clk600 source edges, the same as pulse(low high clock_start rise rise
# half-rise period)
proc clock_points {low high rise stop} {
    global clock_start period600
    set half [expr {$period600 / 2}]
    set points [list 0 $low]
    for {set k 0} {$clock_start + $k * $period600 < $stop} {incr k} {
        set edge [expr {$clock_start + $k * $period600}]
        foreach time [list $edge [expr {$edge + $rise}] [expr {$edge + $half}] [expr {$edge + $half + $rise}]] \
                level [list $low $high $high $low] {
            lappend points [format %.8e $time] $level
        }
    }
    return $points
}

proc reset_points {end} {
    global vdd
    list 0 0 [format %.5e $end] 0 [format %.5e [expr {$end + 50e-12}]] $vdd
}

# The gearbox register that feeds d0..d3 is clocked by clk300 rising,
# which always follows a clk600 falling edge (the TX toggle runs on
# clk600b). Its D inputs change on clk600 rising edges, half a period
# from any capture, so either start state of the TX toggle captures
# each group once. The source inverter inverts, so the points carry
# the complement.
proc group_points {bits lane first_change} {
    global word300 vdd
    set edge 50e-12
    set level [expr {[lindex $bits $lane] ? 0.0 : $vdd}]
    set points [list 0 $level]
    set groups [expr {[llength $bits] / 4}]
    for {set group 1} {$group < $groups} {incr group} {
        set next [expr {[lindex $bits [expr {4 * $group + $lane}]] ? 0.0 : $vdd}]
        if {$next != $level} {
            set time [expr {$first_change + ($group - 1) * $word300}]
            lappend points [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $next
            set level $next
        }
    }
    return $points
}

# Half-rate stream into an aggressor's 600 MHz selector, complemented
# for the source inverter. The selector passes its even input while
# clk600 is high and its odd input while it is low, so the even input
# changes in the middle of the low phase and the odd one in the middle
# of the high phase, away from both switching edges.
proc half_rate_points {bits parity} {
    global period600 clock_start vdd
    set edge 40e-12
    set shift [expr {$parity ? 0.25 : -0.25}]
    set level [expr {[lindex $bits $parity] ? 0.0 : $vdd}]
    set points [list 0 $level]
    for {set i [expr {$parity + 2}]} {$i < [llength $bits]} {incr i 2} {
        set next [expr {[lindex $bits $i] ? 0.0 : $vdd}]
        if {$next != $level} {
            set time [expr {$clock_start + ($i / 2 + $shift) * $period600}]
            lappend points [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $next
            set level $next
        }
    }
    return $points
}

proc tie {bit supply} {
    expr {$bit ? $supply : "0"}
}

proc thermometer {code} {
    set wires {}
    for {set k 1} {$k <= 127} {incr k} {
        lappend wires [tie [expr {$k <= $code}] vdd_stb]
    }
    return $wires
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
# The run ends tail_bits after the last compared bit, which leaves the
# phase search at the pad and the last word read inside the waveform.
proc write_deck {name nbits saves} {
    global root header netlist workdir vdd ui period600 step max_step reltol
    global clock_start tx_reset_end rx_reset_end aggressor_offsets
    global strobe_code swap vref_code trim_r trim_f

    set stop [expr {$rx_reset_end + $nbits * $ui}]
    set first_change [expr {$clock_start + 3 * $period600}]

    set deck "* Hardix lane, $name\n"
    append deck ".include $header\n"
    append deck ".include $netlist\n"
    foreach file [concat [lsort [glob [file join $root spice *.spice]]] \
                      [list [file join $root channel interposer.spice] \
                            [file join $root benches sources.spice]]] {
        append deck ".include $file\n"
    }

    # Switched unit loads leave floating nodes while their switch is off
    append deck "\n.option rshunt=1e12\n"

    # The AC-coupled strobe receiver and the cross-coupled line have a
    # balanced DC state, so one side of each pair is started high.
    set strobe xlane.xstb
    append deck ".ic v($strobe.xrx.dp)=$vdd v($strobe.xrx.dn)=0 v($strobe.rxp)=0 v($strobe.rxn)=$vdd\n"
    if {$swap} {
        append deck ".ic v($strobe.swp)=$vdd v($strobe.swn)=0\n"
    } else {
        append deck ".ic v($strobe.swp)=0 v($strobe.swn)=$vdd\n"
    }
    set low  [expr {$swap ? $vdd : 0}]
    set high [expr {$swap ? 0 : $vdd}]
    for {set node 1} {$node < 16} {incr node} {
        append deck ".ic v($strobe.xline.p$node)=$low v($strobe.xline.n$node)=$high\n"
    }
    append deck ".ic v($strobe.linep)=$low v($strobe.linen)=$high v(xlane.clk)=$low v(xlane.clkb)=$high\n"

    append deck "\n* supplies\n"
    foreach supply {vdd_tx vdd_rx vdd_stb vdd_agg vdd_src} {
        append deck "v$supply $supply 0 $vdd\n"
    }

    append deck "\n* clk600 through a clock buffer\n"
    set rise 40e-12
    append deck [stimulus clk_in  clk_in  [clock_points 0 $vdd $rise $stop] $stop]
    append deck [stimulus clkb_in clkb_in [clock_points $vdd 0 $rise $stop] $stop]
    append deck "xclk  clk_in  clk600  vdd_src 0 source_clock\n"
    append deck "xclkb clkb_in clk600b vdd_src 0 source_clock\n"

    append deck "\n* resets, high at power-up\n"
    append deck [stimulus rst_tx_in rst_tx_in [reset_points $tx_reset_end] $stop]
    append deck [stimulus rst_rx_in rst_rx_in [reset_points $rx_reset_end] $stop]
    append deck "xrst_tx rst_tx_in rst_tx vdd_src 0 source_inverter\n"
    append deck "xrst_rx rst_rx_in rst_rx vdd_src 0 source_inverter\n"

    append deck "\n* victim gearbox output register\n"
    set victim [serial_bits [expr {$nbits + 24}] 0]
    for {set lane 0} {$lane < 4} {incr lane} {
        append deck [stimulus dv$lane src_v$lane [group_points $victim $lane $first_change] $stop]
        append deck "xdiv$lane src_v$lane dsrc_v$lane vdd_src 0 source_inverter\n"
        append deck "xdfv$lane dv$lane dnv$lane clk300_tx dsrc_v$lane vdd_src vdd_src 0 sg13g2_dfrbp_1\n"
    }

    append deck "\n* aggressor half-rate streams\n"
    foreach tag {a b} offset $aggressor_offsets {
        set bits [serial_bits [expr {$nbits + 24}] $offset]
        foreach parity {0 1} side {even odd} {
            append deck [stimulus agg_${tag}_$side src_${tag}_$side [half_rate_points $bits $parity] $stop]
            append deck "xagg_${tag}_$side src_${tag}_$side agg_${tag}_$side vdd_src 0 source_inverter\n"
        }
    }

    append deck "\n* lane\n"
    set ports {dv0 dv1 dv2 dv3 agg_a_even agg_a_odd agg_b_even agg_b_odd clk600 clk600b rst_tx rst_rx 0}
    lappend ports [tie $swap vdd_stb]
    foreach bit [lane::code_bits $vref_code 5] { lappend ports [tie $bit vdd_stb] }
    foreach bit [lane::code_bits $trim_r 6] { lappend ports [tie $bit vdd_rx] }
    foreach bit [lane::code_bits $trim_f 6] { lappend ports [tie $bit vdd_rx] }
    set ports [concat $ports [thermometer $strobe_code]]
    lappend ports clk300_tx clk300b_tx clk300_rx clk300b_rx q0 q1 q2 q3 w0 w1 w2 w3
    lappend ports vdd_tx vdd_rx vdd_stb vdd_agg 0
    append deck "xlane [join $ports { }] lane\n"

    # Only the measured vectors are kept, at the simulator's own time
    # points, which the measures interpolate.
    append deck "\n.control\n"
    append deck "set wr_singlescale\nset wr_vecnames\n"
    append deck "option reltol=$reltol\n"
    append deck "save [join $saves { }] vvdd_tx#branch vvdd_rx#branch vvdd_stb#branch\n"
    append deck "tran $step $stop 0 $max_step\n"
    append deck "wrdata [file join $workdir $name.supply.txt] i(vvdd_tx) i(vvdd_rx) i(vvdd_stb)\n"
    append deck "wrdata [file join $workdir $name.wave.txt] [join $saves { }]\n"
    append deck "quit\n.endc\n.end\n"

    set path [file join $workdir $name.sp]
    write_file $path $deck
    return $path
}

# ------------------------------------------------------------------
# Received bits
# ------------------------------------------------------------------
proc edges_after {times values threshold direction start} {
    set found {}
    foreach t [measure::crossings $times $values $threshold $direction] {
        if {$t > $start} { lappend found $t }
    }
    return $found
}

# The gearbox register is read at clk300 falling edges, mid-way
# between its captures.
proc received_errors {table} {
    global vdd ui rx_reset_end settle_bits compare_bits tree_order
    set time  [measure::column $table time]
    set half  [expr {$vdd / 2}]
    set start [expr {$rx_reset_end + $settle_bits * $ui}]
    set read_times [lrange [edges_after $time [measure::column $table v(clk300_rx)] $half fall $start] \
                        0 [expr {$compare_bits / 4 - 1}]]
    if {[llength $read_times] < $compare_bits / 4} {
        error "only [llength $read_times] words received"
    }
    set words {}
    foreach column {v(w0) v(w1) v(w2) v(w3)} {
        lappend words [measure::decide $time [measure::column $table $column] $half $read_times]
    }
    set received {}
    for {set word 0} {$word < [llength $read_times]} {incr word} {
        foreach position {0 1 2 3} {
            lappend received [lindex $words [lsearch -exact $tree_order $position] $word]
        }
    }
    dict set result read_times $read_times
    dict set result count [measure::align $received [measure::prbs7 127]]
    return $result
}
