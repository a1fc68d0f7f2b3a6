# ------------------------------------------------------------------
# lane.tcl  Transistor lane on the codes trained on the model
# ------------------------------------------------------------------
# Run by signoff from the project root, once a corner. The model
# bench's steps run first (block measurements, model, logic); the
# transistor lane then runs with exactly the codes that the logic
# found. Exits non-zero when a simulation fails or a figure cannot be
# measured.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require hardix_measure
package require hardix_lane
source [file join $root benches model.tcl]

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

file mkdir $workdir

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

# ------------------------------------------------------------------
# Model and logic
# ------------------------------------------------------------------
if {[catch {model::run -training} model]} {
    fail "model bench steps failed: $model"
}
set codes_file [file join [dict get $model tables] $corner.codes]
if {[catch {lane::read_codes $codes_file} codes]} {
    fail $codes
}

set strobe_code [dict get $codes strobe $byte]
set swap        [dict get $codes swap $byte]
set vref_code   [dict get $codes vref $byte]
set trim_r      [dict get $codes trim "$byte $victim_wire r"]
set trim_f      [dict get $codes trim "$byte $victim_wire f"]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc run_ngspice {deck} {
    set started [clock milliseconds]
    if {[catch {model::run_ngspice $deck} cpu]} {
        fail $cpu
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[string is double -strict $cpu]} {
        puts stderr [format "lane:   %s %.1f s, %.1f s CPU" [file tail $deck] $wall $cpu]
    } else {
        puts stderr [format "lane:   %s %.1f s" [file tail $deck] $wall]
    }
}

model::spiceinit $workdir
cd $workdir

# ------------------------------------------------------------------
# Decision delay at this corner
# ------------------------------------------------------------------
# The decision bench's deck runs here in its own folder, on the
# corner's header and netlist.
proc decision_deck {folder} {
    global root header netlist
    set handle [open [file join $root benches decision.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set deck "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> file]} {
            set line ".include [file join $root $file]"
        }
        append deck $line \n
    }
    file mkdir $folder
    model::spiceinit $folder
    set path [file join $folder decision.sp]
    write_file $path $deck
    return $path
}

puts stderr "lane: decision delay at $corner"
set decision_path [decision_deck [file join $workdir decision]]
run_ngspice $decision_path
set handle [open [file rootname $decision_path].log]
set decision_log [read $handle]
close $handle
if {[catch {lane::decision_delays $decision_log} delays]} {
    fail $delays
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
# PRBS run
# ------------------------------------------------------------------
puts stderr "lane: transistor lane at $corner, strobe code $strobe_code, swap $swap, vref code $vref_code, trims $trim_r and $trim_f"

set total_bits [expr {$settle_bits + $compare_bits + $tail_bits}]
set saves {v(xlane.pad_rx_v) v(xlane.pad_rx_a) v(xlane.pad_rx_b) v(clk300_rx) v(w0) v(w1) v(w2) v(w3)
           v(xlane.xrx.xcap.sp_r) v(xlane.xrx.xcap.sn_r) v(xlane.xrx.xcap.ck_r)
           v(xlane.xrx.xcap.sp_f) v(xlane.xrx.xcap.sn_f) v(xlane.xrx.xcap.ckb_f)}
run_ngspice [write_deck prbs $total_bits $saves]

puts stderr "lane: measurements"
if {[catch {measure::read_table prbs.wave.txt} table]} {
    fail $table
}
set time  [measure::column $table time]
set half  [expr {$vdd / 2}]

proc edges_after {times values threshold direction start} {
    set found {}
    foreach t [measure::crossings $times $values $threshold $direction] {
        if {$t > $start} { lappend found $t }
    }
    return $found
}

# received words
# The gearbox register is read at clk300 falling edges, mid-way
# between its captures.
set start [expr {$rx_reset_end + $settle_bits * $ui}]
set read_times [lrange [edges_after $time [measure::column $table v(clk300_rx)] $half fall $start] \
                    0 [expr {$compare_bits / 4 - 1}]]
if {[llength $read_times] < $compare_bits / 4} {
    fail "only [llength $read_times] words received"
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
# Each pad is registered against the pattern on its own; the
# aggressors leave on the victim's clk600 edges, so their bit grids
# coincide with the victim's to within a fraction of a UI.
set prbs [measure::prbs7 127]
foreach tag {v a b} {
    set pad($tag) [measure::column $table v(xlane.pad_rx_$tag)]
    set registered($tag) [lane::register_bits $time $pad($tag) $half $ui $start $compare_bits $prbs]
    if {[dict get $registered($tag) errors] > 0} {
        fail "pad $tag does not carry the pattern: [dict get $registered($tag) errors] errors"
    }
}
set t_centre [dict get $registered(v) t_centre]
set eye_start [expr {$t_centre - $ui / 2}]
set eye_bits [lane::pattern_from $prbs [dict get $registered(v) offset] $compare_bits]
set eye [measure::eye_height $time $pad(v) $ui $eye_start $eye_bits]
set width [measure::eye_width $time $pad(v) $ui $eye_start $eye_bits $half]

# aggressor bits on the victim's UI grid
# The fraction of a UI left over is the aggressor's own lead or lag,
# which the model takes as its delay.
foreach tag {a b} {
    set lag [expr {([dict get $registered($tag) t_centre] - $t_centre) / $ui}]
    set shift [expr {round($lag)}]
    set aggressor_offset($tag) [expr {([dict get $registered($tag) offset] - $shift) % 127}]
    set aggressor_delay($tag) [expr {$lag - $shift}]
}

# strobe edges against the data eye at both samplers
set data_start [expr {$start + 4 * $ui}]
foreach half_name {r f} clock_column {ck_r ckb_f} {
    set diff {}
    foreach p [measure::column $table v(xlane.xrx.xcap.sp_$half_name)] n [measure::column $table v(xlane.xrx.xcap.sn_$half_name)] {
        lappend diff [expr {$p - $n}]
    }
    set crossings [edges_after $time $diff 0.0 both $data_start]
    set clock [edges_after $time [measure::column $table v(xlane.xrx.xcap.$clock_column)] $half rise $data_start]
    if {[llength $crossings] < 16 || [llength $clock] < 16} {
        fail "too few edges at sampler $half_name"
    }
    set centre [expr {[lane::circular_mean $crossings $ui] + $ui / 2}]
    set clock_phase($half_name) [lane::circular_mean $clock $ui]
    set miss($half_name) [lane::phase_error $centre $clock_phase($half_name) $ui]
    set sampler($half_name) $diff
    set mean_centre($half_name) $centre
}

# eyes at both sampler inputs, for the same bits as the pad's
# Each is folded from the pad's eye start moved by the front end's
# delay, and its centre is the middle of its open run at the threshold,
# as the model takes it.
set centre_bins 256
set opening [measure::eye_width $time $pad(v) $ui $eye_start $eye_bits $half $centre_bins]
if {[catch {lane::eye_centre $eye_start $opening $ui $centre_bins} pad_centre]} {
    fail "pad eye: $pad_centre"
}
foreach half_name {r f} {
    set start_at [expr {$eye_start + [lane::phase_error $t_centre $mean_centre($half_name) $ui]}]
    set eye_at($half_name) [measure::eye_height $time $sampler($half_name) $ui $start_at $eye_bits]
    set opening [measure::eye_width $time $sampler($half_name) $ui $start_at $eye_bits 0.0 $centre_bins]
    if {[catch {lane::eye_centre $start_at $opening $ui $centre_bins} open_centre($half_name)]} {
        fail "sampler $half_name eye: $open_centre($half_name)"
    }
    set width_at($half_name) [dict get $opening width]
    set centre_at($half_name) [lane::phase_error $pad_centre $open_centre($half_name) $ui]
}

# energy over the compared bits
if {[catch {measure::read_table prbs.supply.txt} supply]} {
    fail $supply
}
set supply_time [measure::column $supply time]
set window_start [lindex $read_times 0]
set window_end   [expr {$window_start + $compare_bits * $ui}]
foreach name {tx rx stb} {
    set energy($name) [measure::supply_energy $supply_time \
        [measure::column $supply i(vvdd_$name)] $vdd $window_start $window_end]
}

# The DBI wire is a ninth lane whose energy is shared over the eight
# data bits, as is the strobe path's.
set lane_energy [expr {$energy(tx) + $energy(rx)}]
set per_bit [expr {($lane_energy * 9.0 / 8.0 + $energy(stb) / 8.0) / $compare_bits}]

# ------------------------------------------------------------------
# Model against the transistors
# ------------------------------------------------------------------
puts stderr "lane: model prediction for the same bits"
set victim_bits [join $eye_bits ""]
foreach tag {a b} {
    set aggressor_bits($tag) [join [lane::pattern_from $prbs $aggressor_offset($tag) $compare_bits] ""]
}
if {[catch {model::python eye --characterisation [dict get $model characterisation] \
        --victim $victim_bits --aggressor-a $aggressor_bits(a) --aggressor-b $aggressor_bits(b) \
        --delay-a $aggressor_delay(a) --delay-b $aggressor_delay(b)} output]
        || [catch {model::figures_of $output} predicted]} {
    fail "model eye prediction failed: $output"
}
set height_mv [expr {[dict get $eye height] * 1e3}]
set width_ps  [expr {[dict get $width width] * 1e12}]
if {$height_mv <= 0 || $width_ps <= 0} {
    fail "the transistor eye at the RX pad is closed"
}
set height_error [expr {100.0 * abs([dict get $predicted eye_height_mv] - $height_mv) / $height_mv}]
set width_error  [expr {100.0 * abs([dict get $predicted eye_width_ps] - $width_ps) / $width_ps}]

# eyes at the sampler inputs, and the model's 1e-12 eye of each half
# placed about the transistor eye's centre and held against the
# sampler's decision at the trained code
if {[catch {model::python sampler-eye --characterisation [dict get $model characterisation] \
        --victim $victim_bits --aggressor-a $aggressor_bits(a) --aggressor-b $aggressor_bits(b) \
        --delay-a $aggressor_delay(a) --delay-b $aggressor_delay(b) \
        --vref-code $vref_code --strobe-code $strobe_code --swap $swap} output]
        || [catch {model::figures_of $output} sampler_model]} {
    fail "model sampler eye prediction failed: $output"
}
set sampler_height_error 0.0
set sampler_width_error 0.0
set lane_margin Inf
foreach half_name {r f} {
    set height_at($half_name) [expr {[dict get $eye_at($half_name) height] * 1e3}]
    if {[catch {
        set error_h [lane::error_pct [dict get $sampler_model model_sampler_${half_name}_height_mv] $height_at($half_name)]
        set error_w [lane::error_pct [dict get $sampler_model model_sampler_${half_name}_width_ps] \
                         [expr {$width_at($half_name) * 1e12}]]
    } message]} {
        fail "sampler $half_name eye comparison: $message"
    }
    set sampler_height_error [expr {max($sampler_height_error, $error_h)}]
    set sampler_width_error  [expr {max($sampler_width_error, $error_w)}]

    set early [expr {min([dict get $delays $half_name rise], [dict get $delays $half_name fall])}]
    set late  [expr {max([dict get $delays $half_name rise], [dict get $delays $half_name fall])}]
    set pda_width [expr {[dict get $sampler_model model_pda_width_${half_name}_ps] * 1e-12}]
    set clock_at($half_name) [lane::phase_error $open_centre($half_name) $clock_phase($half_name) $ui]
    set decision_at($half_name) [lane::phase_error $open_centre($half_name) \
                                     [expr {$clock_phase($half_name) + $late}] $ui]
    if {[catch {lane::decision_margin $open_centre($half_name) $pda_width $clock_phase($half_name) \
            $early $late $ui} margin($half_name)]} {
        fail "sampler $half_name decision margin: $margin($half_name)"
    }
    set lane_margin [expr {min($lane_margin, $margin($half_name))}]
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
foreach {name value} [dict get $model figures] {
    puts "$name = $value"
}
puts "strobe_code = $strobe_code"
puts "swap = $swap"
puts "vref_code = $vref_code"
puts "trim_r = $trim_r"
puts "trim_f = $trim_f"
puts [format "strobe_miss_r_ps = %.1f" [expr {$miss(r) * 1e12}]]
puts [format "strobe_miss_f_ps = %.1f" [expr {$miss(f) * 1e12}]]
puts "pad_errors = [dict get $registered(v) errors]"
puts "errors = [dict get $result errors]"
puts "bits = [dict get $result bits]"
puts [format "eye_height_mv = %.1f" $height_mv]
puts [format "eye_width_ps = %.1f" $width_ps]
puts [format "model_eye_height_mv = %.1f" [dict get $predicted eye_height_mv]]
puts [format "model_eye_width_ps = %.1f" [dict get $predicted eye_width_ps]]
puts [format "model_height_error_pct = %.2f" $height_error]
puts [format "model_width_error_pct = %.2f" $width_error]
foreach half_name {r f} {
    foreach edge {rise fall} {
        puts [format "decision_delay_%s_%s_ps = %.1f" $half_name $edge [expr {[dict get $delays $half_name $edge] * 1e12}]]
    }
}
foreach half_name {r f} {
    puts [format "sampler_%s_height_mv = %.1f" $half_name $height_at($half_name)]
    puts [format "sampler_%s_width_ps = %.1f" $half_name [expr {$width_at($half_name) * 1e12}]]
    puts [format "sampler_%s_centre_ps = %.1f" $half_name [expr {$centre_at($half_name) * 1e12}]]
    foreach name {height_mv width_ps centre_ps} {
        set key model_sampler_${half_name}_$name
        puts "$key = [dict get $sampler_model $key]"
    }
    puts "model_pda_width_${half_name}_ps = [dict get $sampler_model model_pda_width_${half_name}_ps]"
    puts [format "sampler_clock_%s_ps = %.1f" $half_name [expr {$clock_at($half_name) * 1e12}]]
    puts [format "sampler_decision_%s_ps = %.1f" $half_name [expr {$decision_at($half_name) * 1e12}]]
    puts [format "strobe_margin_lane_%s_ui = %.4f" $half_name [expr {$margin($half_name) / $ui}]]
}
puts [format "model_sampler_height_error_pct = %.2f" $sampler_height_error]
puts [format "model_sampler_width_error_pct = %.2f" $sampler_width_error]
puts [format "strobe_margin_lane_ui = %.4f" [expr {$lane_margin / $ui}]]
puts [format "energy_pj_per_bit = %.3f" [expr {$per_bit * 1e12}]]
foreach name {tx rx stb} {
    puts [format "energy_%s_pj = %.2f" $name [expr {$energy($name) * 1e12}]]
}
