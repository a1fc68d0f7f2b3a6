# ------------------------------------------------------------------
# constraint.sdc  Clocks, ports and crossings of hardix_slice
# ------------------------------------------------------------------
current_design hardix_slice

# ------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------
set word_period [expr {1000.0 / 150}]
set fast_period [expr {1000.0 / 300}]
set io_fraction 0.2

create_clock -name clk         -period $word_period [get_ports clk]
create_clock -name rx_clk300_0 -period $fast_period [get_ports {rx_clk300[0]}]
create_clock -name rx_clk300_1 -period $fast_period [get_ports {rx_clk300[1]}]
create_clock -name tx_clk300   -period $fast_period [get_ports tx_clk300]

# 5 % on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------
set word_inputs  [get_ports {rst_n paddr[*] psel penable pwrite pwdata[*]}]
set word_outputs [get_ports {prdata[*] pready pslverr irq rx_byte_reset[*] strobe_code[*]
                             swap[*] vref_code[*] trim[*] cal_enable[*] rx_data[*]
                             rx_data_valid}]
set_input_delay  [expr {$word_period * $io_fraction}] -clock clk $word_inputs
set_output_delay [expr {$word_period * $io_fraction}] -clock clk $word_outputs

# rx_q is flattened byte-major, 36 bits a byte
foreach byte {0 1} {
    set bits {}
    for {set bit 0} {$bit < 36} {incr bit} {
        lappend bits "rx_q\[[expr {36 * $byte + $bit}]\]"
    }
    set_input_delay [expr {$fast_period * $io_fraction}] -clock rx_clk300_$byte [get_ports $bits]
}

set_input_delay  [expr {$fast_period * $io_fraction}] -clock tx_clk300 \
    [get_ports {tx_rst tx_data[*]}]
set_output_delay [expr {$fast_period * $io_fraction}] -clock tx_clk300 \
    [get_ports {tx_ready tx_d[*]}]

# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------
# The strobe-derived clocks and the TX toggle's clock have no fixed
# phase to clk, so their edges are not timed against each other.
#
# Word clock to TX clock: the pattern and DBI-enable register bits are
# quasi-static and enter through two-flop synchronisers, which are the
# only paths of this crossing. Their first stages are false paths.
set tx_synchronisers [get_cells {pattern_sync[0]$* pattern_sync[1]$* dbi_sync[0]$*}]
if {[llength $tx_synchronisers] != 3} {
    error "expected 3 first synchroniser stages in the TX clock, found [llength $tx_synchronisers]"
}
set_false_path -from [get_clocks clk] -to $tx_synchronisers

# Word clock and each byte's strobe clock: Gray pointers into their
# synchronisers, FIFO entries read two word-clock edges after their
# write pointer was synchronised, the quasi-static rotation, and the
# byte reset, released while the byte toggle holds rx_clk300 still.
# Every one of these paths is held to one rx_clk300 period without clock
# latency, which bounds the Gray pointers' skew and leaves each entry
# a whole word-clock period of margin. Hold has no meaning at an
# unknown phase, and a value taken one edge early is covered by the
# synchronisers and the FIFO's pointers.
foreach byte {0 1} {
    set strobe_clock [get_clocks rx_clk300_$byte]
    set_max_delay -ignore_clock_latency $fast_period -from [get_clocks clk] -to $strobe_clock
    set_max_delay -ignore_clock_latency $fast_period -from $strobe_clock -to [get_clocks clk]
    set_false_path -hold -from [get_clocks clk] -to $strobe_clock
    set_false_path -hold -from $strobe_clock -to [get_clocks clk]
}

# ------------------------------------------------------------------
# TX word-rate paths
# ------------------------------------------------------------------
# The TX gearbox takes a word on every other tx_clk300 edge (word_ready)
# and its word source, the DBI encoder's last beat, the frame count and
# the PRBS generators change only on those edges, so paths between them
# have two clk300 periods, the 150 MHz word period. tx_data is taken to
# change on the edge that takes the word, as a source on word_ready
# does. The phase register and the enables stay single-cycle paths.
set word_sources [get_cells {transmit*.encoder.last_sent* transmit*.gearbox.frame*
                             transmit*.gearbox.lanes*.generator.state*}]
set word_takers  [get_cells {transmit*.encoder.last_sent* transmit*.gearbox.frame*
                             transmit*.gearbox.lanes*.generator.state*
                             transmit*.gearbox.lanes*.upper* transmit*.gearbox.d*}]
if {[llength $word_sources] != 148 || [llength $word_takers] != 292} {
    error "TX word-rate registers: [llength $word_sources] sources, [llength $word_takers] takers"
}
set word_starts [concat [get_ports {tx_data[*]}] $word_sources]
set_multicycle_path 2 -setup -from $word_starts -to $word_takers
set_multicycle_path 1 -hold  -from $word_starts -to $word_takers
