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

source [file join $root benches lane_deck.tcl]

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

# received words
if {[catch {received_errors $table} received]} {
    fail $received
}
set start [expr {$rx_reset_end + $settle_bits * $ui}]
set read_times [dict get $received read_times]
set result [dict get $received count]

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
