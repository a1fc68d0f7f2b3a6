# ------------------------------------------------------------------
# lane.tcl  PRBS7 through the transistor lane at one corner
# ------------------------------------------------------------------
# Run by signoff from the project root, once a corner. Exits non-zero
# when a simulation fails or a figure cannot be measured.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require hardix_measure
package require hardix_lane

# ------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------
set ui            833.333e-12
set period600     [expr {2 * $ui}]
set word300       [expr {4 * $ui}]
set step          5e-12
set max_step      20e-12
set settle_bits   16
set compare_bits  128
set tail_bits     24
set timing_bits   36
set vref_code     16
set trim_code     {0 0 0 0 0 0}
set aggressor_offsets {42 85}

# serial position of each 1:4 tree output within a word
set tree_order    {0 1 2 3}

# clocks and resets in the deck
set clock_start   0.5e-9
set tx_reset_end  6.0e-9
set rx_reset_end  14.0e-9

# ------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------
proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "lane: $name is not set; run through signoff"
        exit 2
    }
    return $::env($name)
}

set header   [need SIGNOFF_HEADER]
set netlist  [need SIGNOFF_NETLIST]
set workdir  [need SIGNOFF_DIR]
set vdd      [need SIGNOFF_VDD]
set corner   [need SIGNOFF_CORNER]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

file mkdir $workdir

# ------------------------------------------------------------------
# Simulator set-up
# ------------------------------------------------------------------
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
set init "set num_threads=1\nset ng_nomodcheck\nset noaskquit\n"
foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
    append init "osdi [file join $osdi $model]\n"
}
write_file [file join $workdir .spiceinit] $init

# ngspice reads .spiceinit from its working folder
cd $workdir

proc run_ngspice {deck} {
    set log [file rootname $deck].log
    set status [catch {exec -ignorestderr ngspice -b $deck -o $log 2>@1} message]
    if {![file exists $log]} {
        puts stderr "lane: ngspice left no log for $deck: $message"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{^Error} {^ERROR} {[Tt]imestep too small} {simulation\(s\) aborted} {[Ff]atal}} {
        if {[regexp -line $pattern $text line]} {
            puts stderr "lane: ngspice failed on $deck: $line"
            exit 1
        }
    }
    if {$status} {
        puts stderr "lane: ngspice exited abnormally on $deck: $message"
        exit 1
    }
}

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
# Repeated PRBS7 from a chosen phase
proc serial_bits {count offset} {
    lane::pattern_from [measure::prbs7 127] $offset $count
}

# The gearbox register that feeds d0..d3 is clocked by clk300 rising,
# which always follows a clk600 falling edge (the TX toggle runs on
# clk600b). Its D inputs change on clk600 rising edges, half a period
# from any capture, so either start state of the TX toggle captures
# each group once. The source inverter inverts, so the PWL carries the
# complement.
proc group_pwl {bits lane first_change} {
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
    return "pwl([join $points { }])"
}

# Serial stream at 1.2 Gb/s for an aggressor driver, bit i from
# first + (i - 1) UI; complemented for the source inverter
proc serial_pwl {bits first} {
    global ui vdd
    set edge 40e-12
    set level [expr {[lindex $bits 0] ? 0.0 : $vdd}]
    set points [list 0 $level]
    for {set i 1} {$i < [llength $bits]} {incr i} {
        set next [expr {[lindex $bits $i] ? 0.0 : $vdd}]
        if {$next != $level} {
            set time [expr {$first + ($i - 1) * $ui - $edge / 2}]
            lappend points [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $next
            set level $next
        }
    }
    return "pwl([join $points { }])"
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

proc code_bits {code width} {
    set bits {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend bits [expr {($code >> $k) & 1}]
    }
    return $bits
}

# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------
# aggressors: "probe" toggles aggressor a every four UI from a known
# time and holds b, to time the aggressor path; otherwise a list of
# the first edge time of each aggressor's PRBS stream.
proc write_deck {name code nbits saves aggressors} {
    global root header netlist workdir vdd ui period600 word300 step max_step
    global clock_start tx_reset_end rx_reset_end vref_code trim_code
    global aggressor_offsets

    set stop [expr {$clock_start + ($nbits + 8) * $ui}]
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
    append deck ".ic v($strobe.swp)=0 v($strobe.swn)=$vdd\n"
    for {set node 1} {$node < 16} {incr node} {
        append deck ".ic v($strobe.xline.p$node)=0 v($strobe.xline.n$node)=$vdd\n"
    }
    append deck ".ic v($strobe.linep)=0 v($strobe.linen)=$vdd v(xlane.clk)=0 v(xlane.clkb)=$vdd\n"

    append deck "\n* supplies\n"
    foreach supply {vdd_tx vdd_rx vdd_stb vdd_agg vdd_src} {
        append deck "v$supply $supply 0 $vdd\n"
    }

    append deck "\n* clk600 through a clock buffer\n"
    set half [expr {$period600 / 2}]
    set rise 40e-12
    append deck "vclk_in  clk_in  0 pulse(0 $vdd $clock_start $rise $rise [expr {$half - $rise}] $period600)\n"
    append deck "vclkb_in clkb_in 0 pulse($vdd 0 $clock_start $rise $rise [expr {$half - $rise}] $period600)\n"
    append deck "xclk  clk_in  clk600  vdd_src 0 source_clock\n"
    append deck "xclkb clkb_in clk600b vdd_src 0 source_clock\n"

    append deck "\n* resets, high at power-up\n"
    append deck "vrst_tx_in rst_tx_in 0 pwl(0 0 $tx_reset_end 0 [expr {$tx_reset_end + 50e-12}] $vdd)\n"
    append deck "vrst_rx_in rst_rx_in 0 pwl(0 0 $rx_reset_end 0 [expr {$rx_reset_end + 50e-12}] $vdd)\n"
    append deck "xrst_tx rst_tx_in rst_tx vdd_src 0 source_inverter\n"
    append deck "xrst_rx rst_rx_in rst_rx vdd_src 0 source_inverter\n"

    append deck "\n* victim gearbox output register\n"
    set victim [serial_bits $nbits 0]
    for {set lane 0} {$lane < 4} {incr lane} {
        append deck "vdv$lane src_v$lane 0 [group_pwl $victim $lane $first_change]\n"
        append deck "xdiv$lane src_v$lane dsrc_v$lane vdd_src 0 source_inverter\n"
        append deck "xdfv$lane dv$lane dnv$lane clk300_tx dsrc_v$lane vdd_src vdd_src 0 sg13g2_dfrbp_1\n"
    }

    append deck "\n* aggressor streams\n"
    if {$aggressors eq "probe"} {
        set probe_edge [expr {$rx_reset_end + 0.3 * $ui}]
        append deck "vagg_a src_a 0 pulse($vdd 0 $probe_edge 40e-12 40e-12 [expr {4 * $ui - 40e-12}] [expr {8 * $ui}])\n"
        append deck "vagg_b src_b 0 $vdd\n"
    } else {
        foreach tag {a b} first $aggressors offset $aggressor_offsets {
            append deck "vagg_$tag src_$tag 0 [serial_pwl [serial_bits $nbits $offset] $first]\n"
        }
    }
    append deck "xagg_a src_a agg_a vdd_src 0 source_inverter\n"
    append deck "xagg_b src_b agg_b vdd_src 0 source_inverter\n"

    append deck "\n* lane\n"
    set ports {dv0 dv1 dv2 dv3 agg_a agg_b clk600 clk600b rst_tx rst_rx 0 0}
    foreach bit [code_bits $vref_code 5] { lappend ports [tie $bit vdd_stb] }
    foreach bit $trim_code { lappend ports [tie $bit vdd_rx] }
    foreach bit $trim_code { lappend ports [tie $bit vdd_rx] }
    set ports [concat $ports [thermometer $code]]
    lappend ports clk300_tx clk300b_tx clk300_rx clk300b_rx q0 q1 q2 q3 w0 w1 w2 w3
    lappend ports vdd_tx vdd_rx vdd_stb vdd_agg 0
    append deck "xlane [join $ports { }] lane\n"

    append deck "\n.control\n"
    append deck "set wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $stop 0 $max_step\n"
    append deck "wrdata [file join $workdir $name.supply.txt] i(vvdd_tx) i(vvdd_rx) i(vvdd_stb)\n"
    append deck "linearize\n"
    append deck "wrdata [file join $workdir $name.wave.txt] [join $saves { }]\n"
    append deck "quit\n.endc\n.end\n"

    set path [file join $workdir $name.sp]
    write_file $path $deck
    return $path
}

# ------------------------------------------------------------------
# Strobe code search
# ------------------------------------------------------------------
# The sampling phase is set on transistors. Short runs at five codes
# give the clk edge phase at sampler R against code and the crossing
# phase of its data, and the least code that puts clk mid-eye is kept,
# then checked once more at that code. Phases repeat every clock period
# (two UI), so the probe codes are spaced for a delay step under 1.6 ns
# even at slow_hot, where the line spans about 4.2 ns. The same runs time the victim's
# pad edges and the aggressor path, so the aggressors can switch with
# the victim in the PRBS run.

set probes {v(xlane.xrx.xcap.sp_r) v(xlane.xrx.xcap.sn_r) v(xlane.xrx.xcap.ck_r)
            v(xlane.pad_tx_v) v(xlane.pad_tx_a)}

proc edges_after {times values threshold direction start} {
    set found {}
    foreach t [measure::crossings $times $values $threshold $direction] {
        if {$t > $start} { lappend found $t }
    }
    return $found
}

proc timing_run {code} {
    global probes timing_bits vdd ui period600 rx_reset_end
    set name timing_$code
    run_ngspice [write_deck $name $code $timing_bits $probes probe]
    set table [measure::read_table $name.wave.txt]
    set time  [measure::column $table time]
    set diff {}
    foreach p [measure::column $table [lindex $probes 0]] n [measure::column $table [lindex $probes 1]] {
        lappend diff [expr {$p - $n}]
    }

    set start [expr {$rx_reset_end + 4 * $ui}]
    set half [expr {$vdd / 2}]
    set data  [edges_after $time $diff 0.0 both $start]
    set clock [edges_after $time [measure::column $table [lindex $probes 2]] $half rise $start]
    set pad   [edges_after $time [measure::column $table [lindex $probes 3]] $half both $start]
    set aggressor [edges_after $time [measure::column $table [lindex $probes 4]] $half both $rx_reset_end]
    if {[llength $data] < 8 || [llength $clock] < 4 || [llength $pad] < 8 || [llength $aggressor] < 2} {
        puts stderr "lane: timing run at code $code found too few edges"
        exit 1
    }

    # aggressor path delay from the first probe edge (source at 50 %)
    set probe_mid [expr {$rx_reset_end + 0.3 * $ui + 20e-12}]
    set aggressor_delay [expr {[lindex $aggressor 0] - $probe_mid}]

    dict create data [lane::circular_mean $data $ui] \
                clock [lane::circular_mean $clock $period600] \
                pad [lane::circular_mean $pad $ui] \
                aggressor_delay $aggressor_delay
}

set codes {0 32 64 96 127}
set phases {}
foreach probe_code $codes {
    set timing [timing_run $probe_code]
    lappend phases [dict get $timing clock]
    if {$probe_code == 0} {
        set target [expr {[dict get $timing data] + $ui / 2}]
        set pad_phase [dict get $timing pad]
        set aggressor_delay [dict get $timing aggressor_delay]
    }
}
set code [lane::choose_code $codes $phases $target $ui]

# one check at the chosen code
set timing [timing_run $code]
set miss [lane::phase_error [expr {[dict get $timing data] + $ui / 2}] [dict get $timing clock] $ui]
set delays [lane::unwrap_delays $codes $phases $period600]
set per_code [lane::local_slope $codes $delays $code]
set code [expr {max(0, min(127, $code - round($miss / $per_code)))}]

# ------------------------------------------------------------------
# PRBS run
# ------------------------------------------------------------------
set total_bits [expr {$settle_bits + $compare_bits + $tail_bits}]
set first_edge [expr {$pad_phase - $aggressor_delay}]
while {$first_edge < $clock_start + $ui} {
    set first_edge [expr {$first_edge + $ui}]
}
set saves {v(xlane.pad_rx_v) v(clk300_rx) v(w0) v(w1) v(w2) v(w3)}
run_ngspice [write_deck prbs $code $total_bits $saves [list $first_edge $first_edge]]

set table [measure::read_table prbs.wave.txt]
set time  [measure::column $table time]
set half  [expr {$vdd / 2}]

# received words
# The gearbox register is read at clk300 falling edges, mid-way
# between its captures.
set start [expr {$rx_reset_end + $settle_bits * $ui}]
set read_times [lrange [edges_after $time [measure::column $table v(clk300_rx)] $half fall $start] \
                    0 [expr {$compare_bits / 4 - 1}]]
if {[llength $read_times] < $compare_bits / 4} {
    puts stderr "lane: only [llength $read_times] words received"
    exit 1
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
set result [measure::align $received [measure::prbs7 127]]

# eye at the RX pad
set pad [measure::column $table v(xlane.pad_rx_v)]
set registered [lane::register_bits $time $pad $half $ui $start $compare_bits [measure::prbs7 127]]
set eye_bits [lane::pattern_from [measure::prbs7 127] [dict get $registered offset] $compare_bits]
set eye [measure::eye_height $time $pad $ui [expr {[dict get $registered t_centre] - $ui / 2}] $eye_bits]

# energy over the compared bits
set supply [measure::read_table prbs.supply.txt]
set supply_time [measure::column $supply time]
set window_start [lindex $read_times 0]
set window_end   [expr {$window_start + $compare_bits * $ui}]
foreach name {tx rx stb} {
    set energy($name) [measure::supply_energy $supply_time \
        [measure::column $supply i(vvdd_$name)] $vdd $window_start $window_end]
}
set per_bit [expr {($energy(tx) + $energy(rx) + $energy(stb) / 8.0) / $compare_bits}]

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
puts "strobe_code = $code"
puts [format "strobe_step_ps = %.2f" [expr {$per_code * 1e12}]]
puts [format "strobe_miss_ps = %.1f" [expr {$miss * 1e12}]]
puts "pad_errors = [dict get $registered errors]"
puts "errors = [dict get $result errors]"
puts "bits = [dict get $result bits]"
puts [format "eye_height_mv = %.1f" [expr {[dict get $eye height] * 1e3}]]
puts [format "energy_pj_per_bit = %.3f" [expr {$per_bit * 1e12}]]
foreach name {tx rx stb} {
    puts [format "energy_%s_pj = %.2f" $name [expr {$energy($name) * 1e12}]]
}
