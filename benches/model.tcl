# ------------------------------------------------------------------
# model.tcl  Block simulations, model, training and figures
# ------------------------------------------------------------------
# Run by signoff from the project root, once a corner, or sourced by
# the lane bench for model::run. Exits non-zero when a simulation, a
# measurement, the model or the logic fails.

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # ------------------------------------------------------------------
    # Settings
    # ------------------------------------------------------------------
    variable ui          833.333e-12
    variable period600   [expr {2 * 833.333e-12}]
    variable step        5e-12
    variable vref_mid    16

    # The strobe runs keep the lane's largest step too. At 30 ps the
    # sampler clock came 15 ps later than the lane's at code 54 (typ).
    variable max_step    20e-12

    # step response windows, one driver at a time
    variable settle      1.0e-9
    variable window      10.0e-9
    variable crosstalk_window 3.5e-9

    # Strobe codes simulated; the model interpolates between them. The
    # line's delay bends most over the lower codes, where a parabola
    # through 0, 64 and 127 was 25 ps off at slow_hot.
    variable strobe_codes {0 32 64 127}

    # A code switch or supply ramp in the strobe run is given this long
    # before the pad edges that are timed.
    variable strobe_settle 0.5e-9

    # sampler threshold search
    variable trim_codes   {0 31 63}
    variable search_steps 8
    variable search_span  0.2

    # supply and temperature moves for the drift runs
    variable supply_move 0.05
    variable temp_move   40.0
    variable split_mv    120.0

    # data path runs
    variable data_settle 3.0e-9
    variable data_stop   6.5e-9
}

# ------------------------------------------------------------------
# Files and the simulator
# ------------------------------------------------------------------
proc model::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc model::stage {text} {
    puts stderr "model: $text"
}

proc model::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run through signoff"
    }
    return $::env($name)
}

proc model::spiceinit {folder} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set osdi [file join $pdk_root ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\nset noaskquit\n"
    foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        append init "osdi [file join $osdi $model]\n"
    }
    write_file [file join $folder .spiceinit] $init
}

# ngspice reads .spiceinit from its working folder, so it runs there.
# The shell's times line gives the run's CPU time, which is returned.
proc model::run_ngspice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    file delete -force $log
    set status [catch {
        exec -ignorestderr sh -c {cd "$1" && ngspice -b "$2" -o "$3"; code=$?; times; exit $code} \
            sh $folder [file tail $deck] [file tail $log] 2>@1
    } message]
    if {![file exists $log]} {
        error "ngspice left no log for $deck: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{^Error} {^ERROR} {[Tt]imestep too small} {simulation\(s\) aborted}
                     {[Ff]atal} {no such vector} {meas.*failed}} {
        if {[regexp -line $pattern $text line]} {
            error "ngspice failed on $deck: $line"
        }
    }
    if {$status} {
        error "ngspice exited abnormally on $deck: $message"
    }
    set cpu ""
    if {[regexp -line {^(\d+)m([\d.]+)s \S+$} [lindex [split [string trim $message] \n] end] \
            -> minutes seconds]} {
        set cpu [expr {$minutes * 60 + $seconds}]
    }
    return $cpu
}

# ------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------
proc model::includes {} {
    variable root
    set text ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach file [concat [lsort [glob [file join $root spice *.spice]]] \
                      [list [file join $root channel interposer.spice] \
                            [file join $root benches sources.spice]]] {
        append text ".include $file\n"
    }
    return $text
}

# The header sets the corner's temperature; a later .temp moves it for
# the drift runs.
proc model::corner_lines {temp} {
    if {$temp eq ""} { return "" }
    return ".temp $temp\n"
}

proc model::tie {bit supply} {
    expr {$bit ? $supply : "0"}
}

proc model::code_bits {code width} {
    set bits {}
    for {set k [expr {$width - 1}]} {$k >= 0} {incr k -1} {
        lappend bits [expr {($code >> $k) & 1}]
    }
    return $bits
}

# Select input of a selector that passes the supply while high and
# ground while low, so its output steps as the select switches, as the
# serializer's and the strobe's last stages do. switches: the times it
# goes high and back low; inverted gives the complement.
proc model::select_pwl {switches inverted supply} {
    set edge 40e-12
    set level [expr {$inverted ? $supply : 0.0}]
    set points [list 0 $level]
    foreach time $switches {
        set next [expr {$supply - $level}]
        lappend points [format %.5e $time] $level [format %.5e [expr {$time + $edge}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}

proc model::save_wave {name columns} {
    return "wrdata $name.wave.txt [join $columns { }]\n"
}

# ------------------------------------------------------------------
# Step responses of driver, channel, pads and front end
# ------------------------------------------------------------------
# Each driver steps up and back down in its own window while the others
# hold low: the victim first, then aggressor a, then aggressor b. The
# victim's samplers stay in precharge, so their inputs load the
# followers without kicking back on them. drivers: the wires that step.
proc model::steps_deck {folder name vdd_tx vdd_rx temp drivers} {
    variable settle
    variable step
    variable max_step
    variable vref_mid

    set deck "* Hardix model, step responses\n"
    append deck [includes] [corner_lines $temp]

    append deck "\n* supplies\n"
    append deck "vvdd_tx vdd_tx 0 $vdd_tx\nvvdd_rx vdd_rx 0 $vdd_rx\n"

    append deck "\n* steps from the serializer's output selector into the drivers\n"
    set time $settle
    set edges [dict create]
    foreach wire $drivers {
        set length [window_length $wire]
        dict set edges $wire [list $time [expr {$time + $length}]]
        set time [expr {$time + 2 * $length}]
    }
    set stop $time
    foreach wire {v a b} {
        set switches [expr {[dict exists $edges $wire] ? [dict get $edges $wire] : {}}]
        append deck "vsel_$wire sel_in_$wire 0 [select_pwl $switches 0 $vdd_tx]\n"
        append deck "vselb_$wire selb_in_$wire 0 [select_pwl $switches 1 $vdd_tx]\n"
        append deck "xclk_$wire sel_in_$wire sel_$wire vdd_tx 0 source_clock\n"
        append deck "xclkb_$wire selb_in_$wire selb_$wire vdd_tx 0 source_clock\n"
        append deck "xsel_$wire vdd_tx 0 in_$wire sel_$wire selb_$wire vdd_tx 0 selector\n"
        append deck "xdrv_$wire in_$wire pad_tx_$wire vdd_tx 0 driver\n"
        append deck "xesd_tx_$wire pad_tx_$wire vdd_tx 0 pad_esd\n"
    }

    append deck "\n* interposer\n"
    append deck "xch_dq pad_tx_a pad_tx_v pad_tx_b pad_rx_a pad_rx_v pad_rx_b interposer_dq\n"

    append deck "\n* far pads and the input stages that load them\n"
    foreach wire {v a b} {
        append deck "xesd_rx_$wire pad_rx_$wire vdd_rx 0 pad_esd\n"
    }
    set code [lmap bit [code_bits $vref_mid 5] {tie $bit vdd_rx}]
    append deck "xref [join $code { }] vref vdd_rx 0 vref_ladder\n"
    append deck "xamp_a pad_rx_a vref 0 amp_a_p amp_a_n vdd_rx 0 input_amp\n"
    append deck "xamp_b pad_rx_b vref 0 amp_b_p amp_b_n vdd_rx 0 input_amp\n"
    append deck "xsplit pad_rx_v vref 0 sp_r sn_r sp_f sn_f vdd_rx 0 splitter\n"
    append deck "xsa_r sp_r sn_r 0 dp_r dn_r 0 0 0 0 0 0 vdd_rx 0 strongarm\n"
    append deck "xsa_f sp_f sn_f 0 dp_f dn_f 0 0 0 0 0 0 vdd_rx 0 strongarm\n"

    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $stop 0 $max_step\nlinearize\n"
    append deck [save_wave $name {v(in_v) v(in_a) v(in_b) v(pad_rx_v) v(pad_rx_a)
        v(pad_rx_b) v(sp_r) v(sn_r) v(sp_f) v(sn_f) v(vref)}]
    append deck "quit\n.endc\n.end\n"

    set path [file join $folder $name.sp]
    write_file $path $deck
    return [list $path [dict create edges $edges stop $stop vdd_tx $vdd_tx vdd_rx $vdd_rx]]
}

# The victim's own step leaves the front end's slow divider tail, so its
# window is long. Crosstalk pulses carry no DC, and at the sampler they
# are within 0.3 mV of their end 2.9 ns after the edge (typ, slow_hot).
proc model::window_length {wire} {
    variable window
    variable crosstalk_window
    expr {$wire eq "v" ? $window : $crosstalk_window}
}

# ------------------------------------------------------------------
# Strobe path from the pad to both sampler clocks
# ------------------------------------------------------------------
# One transient visits each code and supply in turn. The first segment
# starts from the operating point at its own code and supply, and each
# later one switches the thermometer wires and ramps the compute die's
# supply at its start. The deck holds the strobe path and its real
# loads only: the victim's two stub buffers, loaded as their samplers
# and latches load them, and the byte's other lanes on the trunk. The
# receiver lets the first pad edge pass unseen, so the first segment
# lasts until the second clock edge of each half. A later one lasts
# until the clock edge paired with the first pad edge of each polarity
# after its settle time, past the longest delay the line may have at
# that code. The memory die's supply stays at the corner, because it
# moves strobe and data launch alike. segments: {code supply bound},
# the bound as strobe_stop takes it.
proc model::strobe_deck {folder name segments vdd temp} {
    variable step
    variable max_step
    variable strobe_settle
    variable period600

    lassign [lindex $segments 0] first_code first_supply
    set deck "* Hardix model, strobe path against code and supply\n"
    append deck [includes] [corner_lines $temp]

    # Floating unit-load nodes need the shunt. The plain Newton step
    # never converges on this many bistable cells, so the operating
    # point goes straight to gmin stepping, which saves a third of it.
    append deck "\n.option rshunt=1e12 noopiter\n"

    # The AC-coupled strobe receiver and the cross-coupled line have a
    # balanced DC state, so one side of each pair is started high.
    append deck ".ic v(xstb.xrx.dp)=$vdd v(xstb.xrx.dn)=0 v(xstb.rxp)=0 v(xstb.rxn)=$vdd\n"
    append deck ".ic v(xstb.swp)=0 v(xstb.swn)=$vdd\n"
    for {set node 1} {$node < 16} {incr node} {
        append deck ".ic v(xstb.xline.p$node)=0 v(xstb.xline.n$node)=$vdd\n"
    }
    append deck ".ic v(xstb.linep)=0 v(xstb.linen)=$vdd v(clk)=0 v(clkb)=$vdd\n"

    # segment times
    set starts {}
    set time 0.0
    set meta ""
    foreach segment $segments {
        lassign $segment code supply bound
        if {$time == 0.0} {
            set end [strobe_stop $bound]
        } else {
            set end [expr {$time + $strobe_settle + 2 * $period600 + $bound + 0.2e-9}]
        }
        lappend starts $time
        append meta [format "segment %d %.6f %.5e %.5e\n" $code $supply $time $end]
        set time $end
    }
    set stop $time

    append deck "\n* supplies\n"
    set ramp 0.2e-9
    set points [list 0 $first_supply]
    set level $first_supply
    foreach segment [lrange $segments 1 end] start [lrange $starts 1 end] {
        set supply [lindex $segment 1]
        lappend points [format %.5e $start] $level [format %.5e [expr {$start + $ramp}]] $supply
        set level $supply
    }
    append deck "vvdd_tx vdd_tx 0 $vdd\n"
    if {[llength $points] == 2} {
        append deck "vvdd_rx vdd_rx 0 $first_supply\n"
    } else {
        append deck "vvdd_rx vdd_rx 0 pwl([join $points { }])\n"
    }

    append deck "\n* clk600 through a clock buffer into the strobe transmitter\n"
    set half [expr {$period600 / 2}]
    set rise 40e-12
    append deck "vclk_in  clk_in  0 pulse(0 $vdd 0.5e-9 $rise $rise [expr {$half - $rise}] $period600)\n"
    append deck "vclkb_in clkb_in 0 pulse($vdd 0 0.5e-9 $rise $rise [expr {$half - $rise}] $period600)\n"
    append deck "xclk  clk_in  clk600  vdd_tx 0 source_clock\n"
    append deck "xclkb clkb_in clk600b vdd_tx 0 source_clock\n"
    append deck "xtx clk600 clk600b pad_tx_p pad_tx_n vdd_tx 0 strobe_transmitter\n"
    append deck "xesd_tx_p pad_tx_p vdd_tx 0 pad_esd\nxesd_tx_n pad_tx_n vdd_tx 0 pad_esd\n"
    append deck "xch pad_tx_p pad_tx_n pad_p pad_n interposer_strobe\n"
    append deck "xesd_rx_p pad_p vdd_rx 0 pad_esd\nxesd_rx_n pad_n vdd_rx 0 pad_esd\n"

    append deck "\n* byte toggle reset, released after the strobe starts\n"
    set release 3.0e-9
    append deck "vrst_in rst_in 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $vdd)\n"
    append deck "xrst rst_in rst vdd_tx 0 source_inverter\n"

    append deck "\n* thermometer code, switched at each segment's start\n"
    set edge 50e-12
    set wires {}
    for {set k 1} {$k <= 127} {incr k} {
        set level [expr {$k <= $first_code ? $vdd : 0}]
        set points [list 0 $level]
        foreach segment [lrange $segments 1 end] start [lrange $starts 1 end] {
            set next [expr {$k <= [lindex $segment 0] ? $vdd : 0}]
            if {$next != $level} {
                lappend points [format %.5e $start] $level [format %.5e [expr {$start + $edge}]] $next
                set level $next
            }
        }
        if {[llength $points] == 2} {
            append deck "vt$k t$k 0 $level\n"
        } else {
            append deck "vt$k t$k 0 pwl([join $points { }])\n"
        }
        lappend wires t$k
    }

    append deck "\n* strobe path and the byte's other lanes\n"
    append deck "vswap swap 0 0\n"
    append deck "xstb pad_p pad_n swap rst [join $wires { }] clk clkb clk300 clk300b vdd_rx 0 strobe\n"
    append deck "xbyte vref clk clkb clk300 clk300b vdd_rx 0 byte_load\n"

    # Only the load of the other lanes' dividers on vref matters here, so
    # a kit-resistor divider at mid-supply stands in for the ladder.
    append deck "xref_up vdd_rx vref 0 rppd w=0.5u l=19.2u m=1 b=0\n"
    append deck "xref_dn vref 0 0 rppd w=0.5u l=19.2u m=1 b=0\n"

    # Each stub output carries a sampler clock, its retiming latches and
    # 20 um of stub, about 22 fF a side, as in byte_load. The capture cell
    # itself in their place moved the clocks 2 to 4 ps and cost a quarter
    # more time.
    append deck "\n* the victim's two stubs\n"
    append deck "xstub_r clk clkb ck_r ckb_r vdd_rx 0 clock_buffer\n"
    append deck "xstub_f clk clkb ck_f ckb_f vdd_rx 0 clock_buffer\n"
    foreach node {ck_r ckb_r ck_f ckb_f} {
        append deck "cw_$node $node 0 22f\n"
    }

    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $stop 0 $max_step\nlinearize\n"
    append deck [save_wave $name {v(xtx.sp) v(xtx.sn) v(pad_p) v(pad_n) v(ck_r) v(ckb_f)}]
    append deck "quit\n.endc\n.end\n"

    set path [file join $folder $name.sp]
    write_file $path $deck
    write_file [file join $folder $name.meta] "vdd_tx $vdd\nsettle $strobe_settle\n$meta"
    return $path
}

# ------------------------------------------------------------------
# Data path from the pad to the sampler inputs
# ------------------------------------------------------------------
# The victim lane toggles every UI with its neighbours' drivers held
# low, and its splitter drives both StrongARMs held in precharge. Each
# supply and temperature gets its own deck from its own operating point,
# so no supply step has to settle through the front end's slow divider.
# The edges after data_settle are timed.
proc model::data_deck {folder name supply vdd temp} {
    variable step
    variable max_step
    variable period600
    variable ui
    variable vref_mid
    variable data_stop

    set deck "* Hardix model, data path from pad to sampler against supply\n"
    append deck [includes] [corner_lines $temp]

    append deck "\n* supplies\n"
    append deck "vvdd_tx vdd_tx 0 $vdd\nvvdd_rx vdd_rx 0 $supply\n"

    append deck "\n* victim toggling every UI, neighbours held low\n"
    set rise 40e-12
    append deck "vdata_in data_in 0 pulse($vdd 0 0.6e-9 $rise $rise [expr {$ui - $rise}] $period600)\n"
    append deck "vquiet_in quiet_in 0 $vdd\n"
    foreach wire {v a b} input {data_in quiet_in quiet_in} {
        append deck "xinv_$wire $input in_$wire vdd_tx 0 source_inverter\n"
        append deck "xdrv_$wire in_$wire pad_tx_$wire vdd_tx 0 driver\n"
        append deck "xesd_tx_$wire pad_tx_$wire vdd_tx 0 pad_esd\n"
        append deck "xesd_rx_$wire pad_rx_$wire vdd_rx 0 pad_esd\n"
    }
    append deck "xch_dq pad_tx_a pad_tx_v pad_tx_b pad_rx_a pad_rx_v pad_rx_b interposer_dq\n"

    append deck "\n* reference, splitter and samplers\n"
    set ladder [lmap bit [code_bits $vref_mid 5] {tie $bit vdd_rx}]
    append deck "xref [join $ladder { }] vref vdd_rx 0 vref_ladder\n"
    append deck "xsplit pad_rx_v vref 0 sp_r sn_r sp_f sn_f vdd_rx 0 splitter\n"
    append deck "xsa_r sp_r sn_r 0 dp_r dn_r 0 0 0 0 0 0 vdd_rx 0 strongarm\n"
    append deck "xsa_f sp_f sn_f 0 dp_f dn_f 0 0 0 0 0 0 vdd_rx 0 strongarm\n"

    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran $step $data_stop 0 $max_step\nlinearize\n"
    append deck [save_wave $name {v(pad_rx_v) v(sp_r) v(sn_r) v(vref)}]
    append deck "quit\n.endc\n.end\n"

    set path [file join $folder $name.sp]
    write_file $path $deck
    write_file [file join $folder $name.meta] "vdd $supply\n"
    return $path
}

# The receiver lets the first pad edge pass unseen, so the second clock
# edge of each half comes from the third pad edge of its polarity. The
# falling one reaches the pad by 1.5 ns plus 2.5 periods at every
# corner. A run stops 0.2 ns after that edge has had the longest delay
# (pad to sampler clock) allowed for it.
proc model::strobe_stop {delay} {
    variable period600
    if {![string is double -strict $delay] || $delay <= 0} {
        error "no strobe delay bound for the run length: $delay"
    }
    expr {1.5e-9 + 2.5 * $period600 + $delay + 0.2e-9}
}

# Room above the delay at code 0 at the slowest corner (2.22 ns at
# slow_hot), and 36 ps a unit above it, 10 % above the slowest corner's
# unit delay.
proc model::strobe_delay_bound {code} {
    expr {2.6e-9 + $code * 36e-12}
}

# A drift run at the trained code allows 30 % above the delay at the
# corner, for 5 % less supply (20 % at slow_hot) or a warmer die.
proc model::drift_bound {paired_delay} {
    variable period600
    if {![string is double -strict $paired_delay] || $paired_delay <= $period600} {
        error "no strobe delay for the drift runs: $paired_delay"
    }
    expr {1.3 * ($paired_delay - $period600)}
}

# ------------------------------------------------------------------
# Sampler thresholds, front-end transfer, noise and ladder
# ------------------------------------------------------------------
# The front end is linear in DC and the StrongARM is not, so the two
# are measured apart: a DC sweep of each splitter gives the sampler
# input against the pad, and a bisection of the StrongARM alone, at the
# common mode the splitter holds at balance, gives the input each trim
# code needs to tip the decision. The model maps one through the other.
# The decision is the sign of the StrongARM's outputs 0.6 ns into
# evaluation, before the SR latch, so a slow resolution near balance
# still counts.
proc model::frontend_deck {folder name vdd} {
    variable vref_mid

    set deck "* Hardix model, front-end transfer, noise and ladder\n"
    append deck [includes]
    append deck "vvdd vdd 0 $vdd\n"
    foreach bit {4 3 2 1 0} value [code_bits $vref_mid 5] {
        append deck "vlb$bit lb$bit 0 [expr {$value * $vdd}]\n"
    }
    append deck "xref lb4 lb3 lb2 lb1 lb0 vref vdd 0 vref_ladder\n"

    append deck "\n* front end, pad against the reference, samplers in precharge\n"
    append deck "vpad pad vref dc 0 ac 1\n"
    append deck "xesd pad vdd 0 pad_esd\n"
    append deck "xsplit pad vref 0 sp_r sn_r sp_f sn_f vdd 0 splitter\n"
    foreach half {r f} {
        append deck "xsl_$half sp_$half sn_$half 0 dl_$half el_$half 0 0 0 0 0 0 vdd 0 strongarm\n"
    }

    # Sources are altered rather than parameters, which would reload the
    # deck and the kit models for every code.
    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "\n* ladder at its ends and middle\n"
    foreach code [list 0 $vref_mid 31] {
        foreach bit {4 3 2 1 0} value [code_bits $code 5] {
            append deck "alter vlb$bit dc = [expr {$value * $vdd}]\n"
        }
        append deck "op\necho result vref_$code = \$&v(vref)\n"
    }
    foreach bit {4 3 2 1 0} value [code_bits $vref_mid 5] {
        append deck "alter vlb$bit dc = [expr {$value * $vdd}]\n"
    }

    append deck "\n* DC transfer, pad against reference\n"
    append deck "op\nlet balance = (v(sp_r) + v(sn_r)) / 2\n"
    append deck "echo result common_mode = \$&balance\n"
    append deck "dc vpad -0.6 0.6 0.005\n"
    append deck "wrdata $name.dc.txt v(pad) v(sp_r) v(sn_r) v(sp_f) v(sn_f) v(vref)\n"

    append deck "\n* noise at the sampler input, referred to the pad by the DC gain\n"
    append deck "noise v(sp_r,sn_r) vpad dec 20 1e6 2e10\n"
    append deck "echo result output_noise = \$&onoise_total\n"
    append deck "quit\n.endc\n.end\n"

    set path [file join $folder $name.sp]
    write_file $path $deck
    return $path
}

proc model::trim_deck {folder name vdd common_mode} {
    variable trim_codes
    variable search_steps
    variable search_span

    set deck "* Hardix model, StrongARM threshold against trim code\n"
    append deck [includes]
    append deck "vvdd vdd 0 $vdd\n"
    foreach bit {5 4 3 2 1 0} {
        append deck "vtb$bit tb$bit 0 0\n"
    }
    append deck "vcm cm 0 $common_mode\nvsp sa_p cm 0\nvsn sa_n cm 0\n"
    append deck "vclk_in clk_in 0 pulse(0 $vdd 0.4e-9 30e-12 30e-12 0.8e-9 1.6667e-9)\n"
    append deck "xclk clk_in clk vdd 0 source_clock\n"
    append deck "xsa sa_p sa_n clk dp dn tb5 tb4 tb3 tb2 tb1 tb0 vdd 0 strongarm\n"
    append deck "xsr dp dn q qb vdd 0 sr_latch\n"
    append deck ".ic v(q)=0\n"

    # Sources are altered between runs rather than parameters, which
    # would reload the deck and the kit models for every run.
    append deck "\n.control\nsetplot const\n"
    foreach code $trim_codes {
        foreach bit {5 4 3 2 1 0} value [code_bits $code 6] {
            append deck "alter vtb$bit dc = [expr {$value * $vdd}]\n"
        }
        append deck "let low = [expr {-$search_span}]\nlet high = $search_span\n"
        append deck "let round = 0\nwhile round < $search_steps\n"
        append deck "  let middle = (low + high) / 2\n  let side = middle / 2\n  let other = -side\n"
        append deck "  alter vsp dc = \$&side\n  alter vsn dc = \$&other\n"
        append deck "  tran 5e-12 1.05e-9\n"
        append deck "  let split = -10\n  let outputs = v(dn) - v(dp)\n"
        append deck "  meas tran split find outputs at=1.03e-9\n"
        append deck "  set decision = \"\$&split\"\n"
        append deck "  setplot const\n"
        append deck "  if \$decision < -5\n    echo result failed = 1\n  end\n"
        append deck "  if \$decision > 0\n    let high = middle\n  else\n    let low = middle\n  end\n"
        append deck "  let round = round + 1\nend\n"
        append deck "let found = (low + high) / 2\n"
        append deck "echo result strongarm_$code = \$&found\n"
    }
    append deck "quit\n.endc\n.end\n"

    set path [file join $folder $name.sp]
    write_file $path $deck
    return $path
}

# ------------------------------------------------------------------
# Divider settling on entering calibration
# ------------------------------------------------------------------
# The pad is held low, as the far end's static pattern may leave it,
# and cal rises at 2 ns; the pad-side middle node then moves about
# 0.3 V to the halved reference.
proc model::divider_deck {folder name vdd} {
    variable vref_mid
    set deck "* Hardix model, divider settling on entering calibration\n"
    append deck [includes]
    append deck "vvdd vdd 0 $vdd\n"
    set ladder [lmap bit [code_bits $vref_mid 5] {tie $bit vdd}]
    append deck "xref [join $ladder { }] vref vdd 0 vref_ladder\n"
    append deck "vcal_in cal_in 0 pwl(0 $vdd 2e-9 $vdd 2.05e-9 0)\n"
    append deck "xcal_inv cal_in cal vdd 0 source_inverter\n"
    append deck "xesd pad vdd 0 pad_esd\nvpad pad 0 0\n"
    append deck "xamp pad vref cal amp_p amp_n vdd 0 input_amp\n"
    append deck "xfol_a amp_p amp_n sp_r sn_r vdd 0 follower\n"
    append deck "xfol_b amp_p amp_n sp_f sn_f vdd 0 follower\n"
    append deck "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    append deck "tran 20e-12 120e-9 0 0.5e-9\nlinearize\n"
    append deck [save_wave $name {v(xamp.mid_p) v(xamp.mid_n) v(cal)}]
    append deck "quit\n.endc\n.end\n"
    set path [file join $folder $name.sp]
    write_file $path $deck
    return $path
}

# ------------------------------------------------------------------
# Model and logic
# ------------------------------------------------------------------
proc model::python {args} {
    variable root
    set status [catch {exec env PYTHONPATH=$root python3 -m model {*}$args 2>@stderr} output]
    if {$status} {
        error "model $args failed: $output"
    }
    return $output
}

proc model::harness {table codes} {
    variable root
    set program [file join $root build logic harness]
    if {![file executable $program]} {
        error "no logic harness at $program; build it with make -C rtl harness"
    }
    if {[catch {exec $program --table $table --codes $codes 2>@stderr} output]} {
        error "harness failed on $table: $output"
    }
    if {![file exists $codes]} {
        error "harness wrote no codes for $table"
    }
}

proc model::figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {[string trim $line] ne ""} {
            error "unreadable line from the model: $line"
        }
    }
    return $figures
}

proc model::read_codes {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set codes [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} { continue }
        dict lappend codes [lindex $fields 0] [lrange $fields 1 end]
    }
    return $codes
}

# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------
# -training runs what the nominal table and the logic need, and leaves
# out the split supplies, the drift runs and their figures.
proc model::run {args} {
    variable strobe_codes
    variable supply_move
    variable temp_move
    variable split_mv
    variable vref_mid
    variable data_settle

    set training 0
    foreach option $args {
        switch -- $option {
            -training { set training 1 }
            default   { error "model::run: unknown option $option" }
        }
    }

    set workdir [file normalize [need SIGNOFF_DIR]]
    set corner  [need SIGNOFF_CORNER]
    set vdd     [need SIGNOFF_VDD]
    set temp    [need SIGNOFF_TEMP]
    need SIGNOFF_HEADER
    need SIGNOFF_NETLIST

    set blocks [file join $workdir blocks]
    set folder [file join $workdir tables]
    file mkdir $blocks $folder
    spiceinit $blocks
    set started [clock milliseconds]

    stage "block measurements at $corner"
    set meta "corner $corner\nvdd $vdd\ntemp $temp\nvref_mid $vref_mid\ncal_edge 2.05e-9\n"
    append meta "data_settle $data_settle\n"

    # step responses at the corner, and with the dies split for the full bench
    set split [expr {$split_mv / 2000.0}]
    set variants [list steps $vdd $vdd {v a b}]
    if {!$training} {
        lappend variants steps_up [expr {$vdd + $split}] [expr {$vdd - $split}] v \
            steps_down [expr {$vdd - $split}] [expr {$vdd + $split}] v
        append meta "split_up steps_up\nsplit_down steps_down\n"
    }
    foreach {name tx rx drivers} $variants {
        lassign [steps_deck $blocks $name $tx $rx "" $drivers] deck info
        set lines "vdd_tx $tx\nvdd_rx $rx\n"
        dict for {wire edges} [dict get $info edges] {
            append lines "edge $wire [join $edges { }] [window_length $wire]\n"
        }
        write_file [file join $blocks $name.meta] $lines
        run_timed $deck
    }

    # strobe path at every simulated code in one run
    set segments {}
    foreach code [lsort -integer $strobe_codes] {
        lappend segments [list $code $vdd [strobe_delay_bound $code]]
    }
    run_timed [strobe_deck $blocks strobe $segments $vdd ""]
    append meta "strobe strobe\n"

    # front end, trim and divider
    run_timed [frontend_deck $blocks frontend $vdd]
    set handle [open [file join $blocks frontend.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line {^result common_mode = (\S+)$} $log -> common_mode]
            || ![string is double -strict $common_mode]} {
        error "frontend: no common mode in the log"
    }
    run_timed [trim_deck $blocks trim $vdd $common_mode]
    run_timed [divider_deck $blocks divider $vdd]
    write_file [file join $blocks runs.meta] $meta

    stage "model"
    set characterisation [file join $blocks characterisation.json]
    python characterise --blocks $blocks --out $characterisation
    python tables --characterisation $characterisation --out $folder

    stage "logic"
    set codes [dict create]
    set suffixes [expr {$training ? {nominal ""} : {nominal "" split_up _split_up split_down _split_down}}]
    foreach {variant suffix} $suffixes {
        set table [file join $folder $corner$suffix.table]
        set file [file join $folder $corner$suffix.codes]
        harness $table $file
        dict set codes $variant $file
    }
    set trained [read_codes [dict get $codes nominal]]
    if {[dict get $trained result] ne "trained"} {
        error "training failed on $corner.table: [dict get $trained flags]"
    }

    # The trained strobe code of byte 0 is run with the compute die's
    # supply 5 % up and then down in one run, and at a temperature moved
    # inside the junction range in another, for the drift and the
    # retraining step. The data path runs at the same supplies and
    # temperatures.
    set scope {}
    if {!$training} {
        stage "drift at the trained code"
        set code [lindex [lsearch -inline -index 0 [dict get $trained strobe] 0] 1]
        set moved [expr {$temp + $temp_move <= 125 ? $temp + $temp_move : $temp - $temp_move}]
        set bound [drift_bound [python delay --characterisation $characterisation --code $code]]
        set up [expr {$vdd * (1 + $supply_move)}]
        set down [expr {$vdd * (1 - $supply_move)}]
        run_timed [strobe_deck $blocks drift_supply [list [list $code $up $bound] [list $code $down $bound]] $vdd ""]
        append meta "drift drift_supply $temp\n"
        run_timed [strobe_deck $blocks drift_temp [list [list $code $vdd $bound]] $vdd $moved]
        append meta "drift drift_temp $moved\n"
        foreach tag {nominal up down temp} supply [list $vdd $up $down $vdd] at [list "" "" "" $moved] {
            run_timed [data_deck $blocks data_$tag $supply $vdd $at]
            append meta "data data_$tag [expr {$at eq "" ? $temp : $at}]\n"
        }
        write_file [file join $blocks runs.meta] $meta
        python characterise --blocks $blocks --out $characterisation
        lappend scope --codes-up [dict get $codes split_up] --codes-down [dict get $codes split_down]
    } else {
        lappend scope --training
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    stage "figures"
    set output [python figures --characterisation $characterisation \
                    --codes [dict get $codes nominal] {*}$scope]
    set figures [figures_of $output]
    dict set figures block_seconds [format %.1f $seconds]

    return [dict create figures $figures codes $trained \
                blocks $blocks tables $folder characterisation $characterisation]
}

proc model::run_timed {deck} {
    set started [clock milliseconds]
    set cpu [run_ngspice $deck]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    if {$cpu eq ""} {
        stage [format "  %s %.1f s" [file tail $deck] $wall]
    } else {
        stage [format "  %s %.1f s, %.1f s CPU" [file tail $deck] $wall $cpu]
    }
}

# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::run} result]} {
        puts stderr "model: $result"
        exit 1
    }
    dict for {name value} [dict get $result figures] {
        puts "$name = $value"
    }
}
