======================
Hardix slice datasheet
======================

1 Slice
=======

Hardix is the PHY data slice of a stacked-memory bus in the style of HBM,
built in IHP SG13G2 1.2 V CMOS. One slice carries 16 DQ in two bytes at
1.2 Gb/s per pin over 3 mm silicon interposer wires. Each byte has eight DQ,
one DBI wire and a forwarded 600 MHz DDR strobe pair (STB_P, STB_N). Each
pin is driven full swing by an unterminated push-pull driver, and each
receiver compares its pad with a reference taken from a ladder of kit
resistors, one ladder a byte. This release builds the read direction, so the
transmitters sit on the memory die and the receivers, their trim and their
training on the compute die.

Capture is half rate. In each receiver one input amplifier drives two
matched source followers placed side by side, and each follower feeds one
StrongARM sampler with a 6-bit offset trim. Sampler R fires on the rising
edge of the strobe trunk's clk and sampler F on the rising edge of clkb.
Sampler R's half retimes through a master-slave flip-flop and sampler F's
through a master-slave-master flip-flop, so both bits leave on the same clk
edge into the wire's 1:4 tree. The byte's strobe passes an input
amplifier, a strobe receiver, a swap cell and a delay line of 128 codes to
the trunk, from which equal stubs drop to the nine capture cells of the
byte. A toggle at the trunk root clocks the byte's nine 1:4 trees at
300 MHz.

The slice logic (``hardix_slice``) runs on a 150 MHz word clock. It holds
the APB3 register block, the training sequencer, PRBS7 generation and
checking, DBI, offset calibration, eye and reference training and both
gearboxes. The logic on the memory die sends the patterns that the compute
die's sequencer requests, set through its own registers.

Figure 1 shows one wire of byte 0 with the byte's strobe path and the
logic. The other eight wires of the byte repeat the data path on the same
reference, trunk and toggle, and byte 1 repeats byte 0 with DQ8 to DQ15,
its own DBI wire, strobe pair, ladder, strobe path and toggle.

::

   memory die                                                            compute die

   hardix_slice --tx_d--> 4:1 tree -> driver -> pad == DQ, DBI == pad -> input_amp -+-> follower A -> strongarm R -> sr_latch -> ff_ms  -+-> 1:4 tree --rx_q--> hardix_slice
   (tx gearbox, DBI)      ^                                                  ^      +-> follower B -> strongarm F -> sr_latch -> ff_msm -+                      (rx gearbox, DBI, PRBS7,
                          | tx_clk300                                        | vref                                                                              training, registers)
   clk600 -> TX toggle ---+                                    vref_ladder --+                                                                                    ^             |
                                                                                                                                                                  | APB3, irq   v strobe_units, swap,
                                                                                                                                                                                  vref_code, trim,
   clk600 -> selectors -> drivers -> pads == STB_P, STB_N == pads -> input_amp -> strobe_receiver -> swap -> delay_line -> trunk -+-> stubs (clk, clkb) -> samplers, flip-flops   cal_enable, rx_byte_reset
                                                                                                                                  +-> byte toggle --rx_clk300--> 1:4 trees, hardix_slice

2 Pins
======

2.1 Pads
--------

Each wire has a pad on both dies, joined by one interposer wire. In this
release the memory die drives the pads and the compute die receives them.
The table lists the pads of one slice.

.. list-table:: Pads
   :header-rows: 1
   :widths: 22 16 8 20 34

   * - Pad
     - Direction (memory die, compute die)
     - Width
     - Supply (memory die, compute die)
     - Function
   * - DQ0 to DQ7
     - out, in
     - 8
     - vdd_tx, vdd_rx
     - Data of byte 0, 1.2 Gb/s
   * - DBI of byte 0
     - out, in
     - 1
     - vdd_tx, vdd_rx
     - Bus inversion of byte 0, a ninth data wire
   * - STB_P, STB_N of byte 0
     - out, in
     - 2
     - vdd_stb, vdd_stb
     - Forwarded 600 MHz DDR strobe of byte 0
   * - DQ8 to DQ15
     - out, in
     - 8
     - vdd_tx, vdd_rx
     - Data of byte 1, 1.2 Gb/s
   * - DBI of byte 1
     - out, in
     - 1
     - vdd_tx, vdd_rx
     - Bus inversion of byte 1
   * - STB_P, STB_N of byte 1
     - out, in
     - 2
     - vdd_stb, vdd_stb
     - Forwarded 600 MHz DDR strobe of byte 1

Each pad carries the kit's ESD diodes. The wires of a byte lie in the order
DQ0 to DQ3, VSS, STB_P, STB_N, VSS, DQ4 to DQ7, DBI, so the strobe pair has
a grounded shield wire on each side. A data wire is modelled with its two
coupled neighbours switching as aggressors. The interposer is the project's
own RLGC model of a 3 mm wire with 2.0 dB of loss at 600 MHz, and no
compliance with a standard is claimed.

2.2 Supplies and reference
--------------------------

The supply is 1.2 V ±5 %. The lane testbench splits it into the supplies
below, so that the energy of each part can be measured. The table lists
them with the blocks they feed.

.. list-table:: Supplies and reference
   :header-rows: 1
   :widths: 14 16 70

   * - Pin
     - Die
     - Blocks
   * - vdd_tx
     - memory
     - Serializer with its 300 MHz toggle, driver and near pad of each DQ
       and DBI wire
   * - vdd_rx
     - compute
     - Far pad, input amplifier, capture cell, 1:4 tree and gearbox input
       flip-flops of each DQ and DBI wire
   * - vdd_stb
     - both
     - Strobe selectors, drivers and pads on the memory die, and on the
       compute die the strobe pads, strobe path, trunk, byte toggle and
       reference ladder
   * - vss
     - both
     - Ground of all blocks
   * - vref
     - compute
     - Reference of the byte's nine input amplifiers, a tap of the byte's
       ladder chosen by the 5-bit ladder code (internal node)

In the lane deck the two aggressors and the byte's other eight receivers
(their reference dividers, stub buffers, trunk wire and clock loads) run
from a fourth supply, vdd_agg, which is not counted in the lane's energy.
The energy per data bit is the victim's vdd_tx and vdd_rx energy times
9/8, which carries the DBI wire, plus one eighth of the vdd_stb energy,
divided by the bits compared.

2.3 Clocks
----------

The table lists the clocks of the slice.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 20 12 14 54

   * - Clock
     - Die
     - Frequency
     - Source and use
   * - clk600, clk600b
     - memory
     - 600 MHz
     - Complementary input clock of the 600 MHz selectors, the strobe
       selectors and the TX toggle
   * - tx_clk300
     - memory
     - 300 MHz
     - TX toggle output, clocks the serializers' 300 MHz selectors and the
       logic's TX gearbox
   * - clk, clkb (trunk)
     - compute
     - 600 MHz
     - Received strobe after the delay line, one pair a byte, clocks the
       samplers and retiming flip-flops
   * - rx_clk300
     - compute
     - 300 MHz
     - Byte toggle output, one a byte, clocks the byte's 1:4 trees and the
       logic's RX gearbox, stopped while the byte is in reset
   * - clk (logic)
     - both
     - 150 MHz
     - Word clock of the logic and its APB3 port, an input of
       ``hardix_slice``

2.4 Analog control and data
---------------------------

The logic sets the analog blocks of each byte through the pins in the table,
and takes and gives the bits of each wire at the 1:4 trees and the
serializers. In the lane deck the strobe, swap and ladder codes are driven
at vdd_stb and the trim codes at vdd_rx.

.. list-table:: Pins between the logic and the analog blocks, one byte
   :header-rows: 1
   :widths: 22 18 10 18 32

   * - Analog pin
     - Block
     - Width
     - Logic port
     - Function
   * - t1 to t127
     - strobe path
     - 127
     - strobe_units
     - Delay-line code as a thermometer, wire k high when the code is k or
       more
   * - swap
     - strobe path
     - 1
     - swap
     - Exchanges the strobe edges of samplers R and F
   * - vcode4 to vcode0
     - vref_ladder
     - 5
     - vref_code
     - Ladder tap of the reference
   * - cal
     - input amplifiers
     - 1
     - cal_enable
     - Moves each pad-side divider leg from the pad to the reference
   * - trim_r5 to trim_r0, trim_f5 to trim_f0
     - capture cell
     - 2 x 6 a wire
     - trim
     - Sign (bit 5) and magnitude (bits 4 to 0) of each sampler's trim
   * - rst
     - strobe path, capture cells, 1:4 trees
     - 1
     - rx_byte_reset
     - Reset of the byte toggle, retiming and 1:4 trees
   * - q0 to q3
     - 1:4 tree
     - 4 a wire
     - rx_q
     - Received bits, q0 and q2 from sampler F, q1 and q3 from sampler R
   * - d0 to d3
     - serializer
     - 4 a wire
     - tx_d
     - Bits to send, d0 first
   * - rst (TX)
     - serializer
     - 1
     - tx_rst (input)
     - Reset of the TX toggle and serializers, shared with the logic's TX
       gearbox

The logic gives the strobe code both as a 7-bit binary number
(strobe_code, read back in BYTE0 and BYTE1) and as the 127 thermometer
wires of the delay line (strobe_units). A registered decoder a byte makes
the wires, so the one-unit code steps of the training change one wire on
one word-clock edge. The lane testbench drives the same wires from the
trained code, since the logic is not part of the transistor deck.

2.5 Logic ports
---------------

The table lists the ports of ``hardix_slice`` with the clock domain of each.
Packed arrays are indexed as written, for example ``rx_q[byte][lane][bit]``
with lane 8 the DBI wire and bit 0 the earliest.

.. list-table:: Ports of hardix_slice
   :header-rows: 1
   :widths: 24 8 16 14 38

   * - Port
     - Dir
     - Width
     - Domain
     - Function
   * - clk
     - in
     - 1
     - clock
     - 150 MHz word clock
   * - rst_n
     - in
     - 1
     - asynchronous
     - Reset, active low
   * - paddr, psel, penable, pwrite, pwdata
     - in
     - 12, 1, 1, 1, 32
     - clk
     - APB3 request
   * - prdata, pready, pslverr
     - out
     - 32, 1, 1
     - clk
     - APB3 response
   * - irq
     - out
     - 1
     - clk
     - A far-end request waits for its acknowledge
   * - rx_clk300
     - in
     - 2
     - clock
     - Each byte's 300 MHz clock from its toggle
   * - rx_q
     - in
     - 2 x 9 x 4
     - rx_clk300
     - 1:4 tree outputs
   * - rx_byte_reset
     - out
     - 2
     - clk
     - Reset of each byte's toggle, gearbox and FIFO
   * - strobe_code
     - out
     - 2 x 7
     - clk
     - Delay-line code of each byte, moving one unit a word cycle
   * - strobe_units
     - out
     - 2 x 127
     - clk
     - The same code as the delay line's thermometer wires, registered
   * - swap
     - out
     - 2
     - clk
     - Swap cell of each byte, from CONFIG
   * - vref_code
     - out
     - 2 x 5
     - clk
     - Ladder code of each byte
   * - trim
     - out
     - 2 x 9 x 2 x 6
     - clk
     - Trim code of each sampler, half 0 for R and 1 for F
   * - cal_enable
     - out
     - 2
     - clk
     - Calibration mode of each byte's input amplifiers
   * - rx_data, rx_data_valid
     - out
     - 16 x 8, 1
     - clk
     - Received word of each DQ after DBI decoding, valid when both bytes
       deliver
   * - tx_clk300
     - in
     - 1
     - clock
     - TX toggle's 300 MHz clock
   * - tx_rst
     - in
     - 1
     - asynchronous
     - TX reset, active high
   * - tx_data, tx_ready
     - in, out
     - 16 x 8, 1
     - tx_clk300
     - Word to send on each DQ, taken while tx_ready is high
   * - tx_d
     - out
     - 2 x 9 x 4
     - tx_clk300
     - Serializer inputs d0 to d3 of each wire

3 Register map
==============

The logic is reached through an APB3 port with a 12-bit address and 32-bit
data. Every access completes in one access cycle, and an address outside the
map or off a word boundary answers with PSLVERR. The table summarises the
registers. Their fields, the phase limits and the trim code layout are given
in Hardix slice register map, Section 3, which stays the full reference.

.. list-table:: Registers
   :header-rows: 1
   :widths: 16 18 8 16 42

   * - Offset
     - Name
     - Access
     - Reset
     - Contents
   * - 0x000
     - ID
     - RO
     - 0x4858_0002
     - Identity of the slice logic
   * - 0x004
     - CONTROL
     - WO
     - 0
     - Start of training or of a margin check
   * - 0x008
     - STATUS
     - RO
     - 0
     - Progress, result and pending request
   * - 0x00C
     - FLAGS
     - RO
     - 0
     - Failure flags of both bytes
   * - 0x010
     - REQUEST
     - RO
     - 0
     - Pattern that the far die must send
   * - 0x014
     - ACK
     - WO
     - 0
     - Acknowledge of the pending request
   * - 0x018
     - ACK_LIMIT
     - RW
     - 3000
     - Words allowed for an acknowledge
   * - 0x01C
     - MARGIN
     - RW
     - 8
     - Offset of the margin check, in strobe codes
   * - 0x020
     - PHASE_LIMIT0
     - RW
     - 0x0200_0080
     - Time-outs of calibration and eye training
   * - 0x024
     - PHASE_LIMIT1
     - RW
     - 0x0040_0400
     - Time-outs of Vref training and re-centring
   * - 0x028
     - PHASE_LIMIT2
     - RW
     - 0x0100_0080
     - Time-outs of word alignment and the margin check
   * - 0x02C
     - CONFIG
     - RW
     - 0x0000_1000
     - Swap, DBI, middle ladder code and transmit pattern
   * - 0x030
     - CYCLES
     - RO
     - 0
     - Word cycles of the last run
   * - 0x034
     - REQUESTS
     - RO
     - 0
     - Far-end requests of the last run
   * - 0x040
     - BYTE0
     - RO
     - 0x0000_1000
     - Trained codes of byte 0
   * - 0x044
     - BYTE1
     - RO
     - 0x0000_1000
     - Trained codes of byte 1
   * - 0x048
     - RANGE0
     - RO
     - 0
     - Samplers of byte 0 left at full trim
   * - 0x04C
     - RANGE1
     - RO
     - 0
     - Samplers of byte 1 left at full trim
   * - 0x080 to 0x0A0
     - TRIM0 to TRIM8
     - RO
     - 0
     - The 36 sampler trim codes, four a register

4 Electrical characteristics
============================

4.1 Corners
-----------

The slice is signed off at four corners of process, supply and temperature,
which the table gives. The slow corners use the kit's worst-case resistors,
capacitors and bipolar devices and the fast corner its best-case ones.
Mismatch runs use 30 fixed seeds at typ.

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 20 16 14 20 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - typ
     - tt
     - 1.20 V
     - 25 °C
     - kit default
   * - slow_hot
     - ss
     - 1.14 V
     - 125 °C
     - wcs
   * - slow_cold
     - ss
     - 1.14 V
     - −40 °C
     - wcs
   * - fast_cold
     - ff
     - 1.26 V
     - −40 °C
     - bcs

The whole sign-off run of this release is that of commit aa40bd4
(``.ci/run`` on a clean clone, CI=true, empty HOME), which ended SIGNOFF
OPEN with every failing item listed and every fault caught. The tables
below were written from an earlier sign-off run, of commit c01cff8, which
was stopped after its lane, sampler, skew, model, delay and block
benches, and from ``signoff sim`` runs of single benches (Hardix design
review, Section 9). They were not remade from the run of aa40bd4. The
README's results table was compared with that run's values for the eye,
agreement, offset, skew, delay line, driver, reference settling,
training time and strobe margin rows, and agrees. Where a table below holds a
figure of another run, the run is named beside it. A limit marked as a
project row is the project's, and the other limits are the
specification's.

4.2 Lane
--------

The lane bench runs one victim DQ between two switching aggressors, with
its byte's strobe pair, ladder, strobe path and toggle, on the strobe,
reference and trim codes that the logic trained on the model, and compares
the bits received with those sent. The capture cell is its extracted
layout, and the blocks ahead of it and the strobe path are schematics. The
table gives its figures from the sign-off run of commit c01cff8 at typ,
slow_hot and fast_cold. At slow_cold they come from the ``signoff sim`` run
of commit 9c98d9d, because the sign-off run stopped its decision search
there on a bracket check that was too tight (Hardix design failures,
Section 13.8). The agreement rows compare the model, built from schematic
block simulations at the corner, with the transistor lane for the same
bits.

.. list-table:: Lane on the trained codes
   :header-rows: 1
   :widths: 30 14 12 12 12 12 8

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - View
   * - PRBS7 errors (bits compared)
     - 0 (at least 127)
     - 0 (128)
     - 0 (128)
     - 0 (128)
     - 0 (128)
     - extracted
   * - Inner eye height at the RX pad, both neighbours switching
     - at least 350 mV
     - 947.7 mV
     - 873.8 mV
     - 890.9 mV
     - 1016.9 mV
     - extracted
   * - Model against transistors at the RX pad, eye height
     - at most 20 %
     - 1.6 %
     - 1.8 %
     - 2.1 %
     - 1.2 %
     - model, extracted
   * - Model against transistors at the RX pad, eye width
     - at most 20 %
     - 4.5 %
     - 6.4 %
     - 6.4 %
     - 0.9 %
     - model, extracted
   * - Model against transistors at the sampler inputs, eye height, worse
       half (project row)
     - at most 20 %
     - 2.5 %
     - 2.5 %
     - 29.2 %, not met
     - 0.4 %
     - model, extracted
   * - Model against transistors at the sampler inputs, eye width, worse
       half (project row)
     - at most 20 %
     - 8.2 %
     - 10.6 %
     - 40.4 %, not met
     - 1.3 %
     - model, extracted
   * - Sampler decision delay after its clock, worst of both samplers and
       edges
     - reported
     - 161.3 ps
     - 210.9 ps
     - 210.3 ps
     - 126.4 ps
     - extracted
   * - Decision at the trained code to the nearer edge of the model's
       1e-12 eye about the transistor eye centre (project row)
     - at least 0.15 UI
     - 0.088 UI, not met
     - 0.022 UI, not met
     - 0.012 UI, not met
     - 0.145 UI, not met
     - model, extracted
   * - Energy per data bit, DBI wire and strobe path shared over 8 bits
     - at most 6 pJ/bit at typ
     - 3.61 pJ/bit
     - 2.92 pJ/bit
     - 2.71 pJ/bit
     - 4.40 pJ/bit
     - extracted

The eye at each sampler input is the difference of its follower's outputs.
Each lane run prints its height, width and centre at both sampler inputs,
and the project's records of the runs above keep only their agreement
with the model. The
decision delay is the time from the sampler clock's mid-supply crossing to
the latest data crossing that the sampler still takes, found by bisection
with the data edge sent from the pad through the front end. On the
extracted cell it is 30 ps to 60 ps longer than on the schematic, because
the integrating nodes carry the drawn wiring and the larger trim units that
the trim range at slow_cold needs. The logic's code, trained on a model that
times each sampler from its clock pin, therefore leaves less than 0.15 UI
from the decision to the eye edge at all four corners (Section 8.4).

4.3 Capture cell and strobe path
--------------------------------

The table gives the figures of the sampler, skew, delay and driver
benches from the sign-off run of commit c01cff8. The front-end row was
added after that run and its figure comes from the ``signoff sim`` run of
commit 574eb47. The sampler and skew benches hold the extracted capture
cell, and the other benches are schematic. Offsets are pad-referred
magnitudes at the worse half.

.. list-table:: Block benches
   :header-rows: 1
   :widths: 26 14 12 12 12 12 12

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - Bench, view
   * - Sampler offset after trim
     - at most 12 mV
     - 1.79 mV
     - 1.79 mV
     - 1.78 mV
     - 1.77 mV
     - sampler, extracted
   * - Sampler offset after trim, 30 seeds
     - at most 12 mV
     - median 2.61 mV, worst 4.97 mV
     - not run
     - not run
     - not run
     - sampler, extracted
   * - Sampler offset before trim
     - reported
     - not recorded
     - not recorded
     - not recorded
     - not recorded
     - sampler, extracted
   * - Sampler offset before trim, 30 seeds
     - reported
     - median 11.9 mV, worst 27.0 mV
     - not run
     - not run
     - not run
     - sampler, extracted
   * - Trim steps of the wrong sign across the bank boundaries (project
       row)
     - 0
     - 0
     - not run
     - not run
     - not run
     - frontend, schematic StrongARM at DC
   * - Half-to-half skew, eye-centre data skew plus strobe skew
     - at most 20 ps
     - 5.98 ps
     - 11.18 ps
     - 7.93 ps
     - 6.32 ps
     - skew, extracted
   * - Half-to-half skew, 30 seeds
     - at most 20 ps
     - median 16.4 ps, worst 45.7 ps, 14 of 30 over 20 ps, not met
     - not run
     - not run
     - not run
     - skew, extracted
   * - Data skew, eye centres and worst single edge
     - reported
     - 0.02 ps, 3.20 ps
     - 0.02 ps, 2.86 ps
     - 0.03 ps, 2.35 ps
     - 0.01 ps, 2.98 ps
     - skew, extracted
   * - Delay line, smallest and largest step
     - at least 0, at most 50 ps
     - 15.0 ps, 24.5 ps
     - 24.2 ps, 37.1 ps
     - 20.8 ps, 34.8 ps
     - 4.4 ps, 17.8 ps
     - delay, schematic
   * - Delay line range, code 0 to 127
     - at least 833 ps, and 1667 ps (project row)
     - 2693 ps
     - 4163 ps
     - 3818 ps
     - 1783 ps
     - delay, schematic
   * - Strobe path energy at codes 0 and 127, over 8 bits
     - reported
     - 0.99, 1.90 pJ/bit
     - 0.87, 1.76 pJ/bit
     - 0.84, 1.71 pJ/bit
     - 1.14, 2.08 pJ/bit
     - delay, schematic
   * - Driver output resistance, worse of pull-up and pull-down (project
       row)
     - at most 50 ohm
     - 25.4 ohm
     - 34.6 ohm
     - 29.4 ohm
     - 17.9 ohm
     - driver_rout, schematic

The sampler bench prints the offset before trim at each corner, but this
release's records of the run do not give it. The release-2 schematic capture cell gave
0.08 mV to 0.11 mV (sign-off run of commit c3b088e, Hardix design review,
Section 5). Under mismatch the half-to-half skew is nearly all strobe skew
between the delay line's two chains. A strobe trim set exactly at each code
would leave about 1.2 ps (schematic 30-seed run of commit 995367d, Hardix
design failures, Section 11.6), and the
per-byte skew trim is planned for release 5.

4.4 Trim transfer and logic flow
--------------------------------

The trim-transfer bench drives two extracted capture cells from their
pads through the real input amplifiers and followers, with the ladder at
each corner's trained code, and finds both samplers' thresholds at all
64 codes to 0.25 mV. It takes 30 to 48 minutes a corner, so it runs
by ``make trim`` outside CI and its rows stand open in the sign-off. The
table gives its figures from the ``signoff sim`` runs of commit 2b4ca94.

.. list-table:: Trim transfer, extracted capture cell
   :header-rows: 1
   :widths: 30 14 12 12 12 12 8

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - View
   * - Largest trim step, pad-referred (project row)
     - at most 4 mV
     - 3.91 mV
     - 4.52 mV (not met)
     - 3.47 mV
     - 3.91 mV
     - extracted
   * - Trim range, raising sign (project row)
     - at least 60 mV
     - 93.9 mV
     - 95.5 mV
     - 68.4 mV
     - 94.7 mV
     - extracted
   * - Trim range, lowering sign (project row)
     - at least 60 mV
     - 93.6 mV
     - 95.3 mV
     - 67.5 mV
     - 95.0 mV
     - extracted
   * - Trim steps of the wrong sign (project row)
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted

The slow_hot step of 4.52 mV lies at a top code where the threshold's
hysteresis band scatters, so part of it is the search's own scatter. In
CI the front-end bench holds the trim's direction across the bank
boundaries at typ on the schematic StrongARM.

The logic goes through the stock OpenROAD flow by ``make flow`` at the
slow and fast library corners with a 5 % derate. The run of commit
8394a59 synthesised 48,159 cells (5,927 flops), placed them on a core of
1,316,683 µm² at 50 % utilisation and routed them globally without
overflow, but its clock tree's repair stopped at −0.254 ns of setup
(+0.083 ns of hold) and its detailed routing could not finish in the
time the run had, so the rows in the table are not reached (Hardix
design failures, Sections 15.1 and 15.2).

.. list-table:: Logic flow
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Figure at the flow's slow and fast corners
   * - Worst setup slack, 5 % derate
     - at least 0 ns
     - not reached, −0.254 ns when repair ended
   * - Worst hold slack, 5 % derate
     - at least 0 ns
     - not reached, +0.083 ns when repair ended
   * - Routing DRC markers, antenna violations and unrouted nets
     - 0
     - not reached

4.5 Strobe margin scan
----------------------

The margin scan runs the lane bench of Section 4.2 with the strobe code of
byte 0 forced about the trained code, on the swap, reference and trim codes
that the logic trained on the model, and counts PRBS7 errors in 128
compared bits at each code with both neighbours switching. The model steps
and the training run once a corner, and each code is one lane transient of
150 UI with the extracted capture cell. Each side steps out from the trained
code by a quarter UI until a code fails and then bisects towards a bracket
of two codes, within half a UI of strobe delay either side. Because the eye
repeats every UI, a code one UI short of the other side's first failing
code is taken as failing, which bounds a side that is still error-free at
the window's end. The delay of each code from the trained code is the
delay line's table in the model at the corner, about 21 ps a code at typ
and 30 ps at slow_hot near the trained codes. The scan runs by ``make
margin`` outside CI, because each transient costs 26 to 28 CPU minutes.

The figures come from the ``signoff sim`` runs of commit 984d0ee at typ
(two transients at a time) and slow_hot (one at a time), stopped after
their third round for time. Their tables were recounted from the finished
codes' waveforms by ``margin.tcl -recount`` of commit bfc48dc, which
agreed with the counts in the runs' logs, and are kept in ``doc/margin``.
The table gives each code run.

.. list-table:: Lane errors against strobe code, extracted capture cell
   :header-rows: 1
   :widths: 16 14 22 22 26

   * - Corner
     - Code
     - Delay from trained code
     - Delay from trained code
     - Errors (bits compared)
   * - typ
     - 36
     - −507 ps
     - −0.609 UI
     - 0 (128)
   * - typ
     - 41
     - −405 ps
     - −0.486 UI
     - 0 (128)
   * - typ
     - 50
     - −216 ps
     - −0.259 UI
     - 0 (128)
   * - typ
     - 60 (trained)
     - 0
     - 0
     - 0 (128)
   * - typ
     - 65
     - +109 ps
     - +0.131 UI
     - 0 (128)
   * - typ
     - 70
     - +218 ps
     - +0.262 UI
     - 1 (128)
   * - slow_hot
     - 27
     - −210 ps
     - −0.253 UI
     - 0 (128)
   * - slow_hot
     - 34 (trained)
     - 0
     - 0
     - 0 (128)
   * - slow_hot
     - 41
     - +219 ps
     - +0.263 UI
     - 31 (128)

The next table gives the error-free range that the runs bracket, and the
model's bathtub at the same corner and codes.

.. list-table:: Error-free strobe range and the model's bathtub
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - typ
     - slow_hot
   * - Trained strobe code, reference code, swap, trims
     - 60, 16, 0, 0 and 0
     - 34, 16, 0, 0 and 0
   * - Error-free codes run, delay from the trained code
     - 36 to 65, −0.609 to +0.131 UI
     - 27 to 34, −0.253 to 0 UI
   * - Error-free range bracketed, in UI
     - at least 0.739
     - at least 0.253
   * - Low edge lies between
     - codes 31 and 36 (−0.728 and −0.609 UI), code 31 taken as failing one UI from code 70
     - codes 13 and 27 (−0.736 and −0.253 UI), code 13 taken as failing one UI from code 41
   * - High edge lies between
     - codes 65 and 70 (+0.131 and +0.262 UI)
     - codes 34 and 41 (0 and +0.263 UI)
   * - Transients, bits compared a code, CPU a transient
     - 6, 128, 25.6 to 28.3 min
     - 3, 128, 26.9 to 28.0 min
   * - Model, codes at 1e-12 or better about the trained code
     - 50 to 71, −0.259 to +0.288 UI (0.547 UI)
     - 27 to 41, −0.253 to +0.263 UI (0.516 UI)
   * - Model, error rate at the trained code
     - below 1e-300
     - 2.4e-298

Figure 2 draws both corners. The model's curve is the bathtub of the model
description (Hardix slice model, Section 3.9), an estimate for 5 ps rms of
random jitter on data and strobe, 30 ps peak of strobe deterministic
jitter, the half-to-half and per-bit skews and the sampler aperture, with
no other noise. The lane runs carry none of that jitter, and 128 bits
error-free at a code show only that the lane works there, not any error
rate (Section 8.1).

.. figure:: margin_scan.png

   Figure 2. Lane errors at each strobe code run (0 errors drawn at 1e-15)
   and the model's bathtub, against the strobe delay from the trained code,
   at typ and slow_hot.

The transistor range lies earlier than the model's, because the model
times each sampler from its clock pin while the transistor samplers decide
161 ps (typ) and 211 ps (slow_hot) after it (Section 4.2). At typ the transistor lane is error-free from at least 0.609 UI before
the trained code to 0.131 UI after it, so the trained code sits in the
later part of the range, and the model's 1e-12 range (−0.259 to +0.288 UI)
lies about 0.2 UI later. At slow_hot the three runs leave both edges open.
The lane is error-free at the trained code and 0.253 UI before it and fails
31 of 128 bits 0.263 UI after it, so the trained code is less than 0.263 UI
from the late edge. Neither corner's edges were bisected to two codes,
and the next codes the scan would have run (33 and 68 at typ, 20 at
slow_hot) were stopped unfinished.

5 Training
==========

5.1 Sequence
------------

Firmware writes CONTROL.start, and the sequencer runs phases 1 to 5 of the
table in order, each under a time-out. Phase 6, the margin check, is a run
of its own. A phase that needs a
new pattern from the far die first raises a request (Section 5.2). A flag
ends the run at once, and STATUS.phase then holds the phase in which it
stopped. The table gives the STATUS.phase code of each phase, the far-end
pattern it runs on and its time-out after reset.

.. list-table:: Training phases
   :header-rows: 1
   :widths: 6 14 10 54 16

   * - Code
     - Phase
     - Pattern
     - Work
     - Time-out (word cycles)
   * - 1
     - calibration
     - static
     - Waits until all nine wires of each byte read constant for 16 words,
       moves the pad-side divider legs to the reference, then finds all 36
       trim codes in parallel by successive approximation, sign first and
       then magnitude bits 4 to 0. Each step waits 16 words (10 for the
       divider's middle node and 6 of pipeline) and takes 16 votes of each
       sampler from 4 words.
     - 2048
   * - 2
     - eye training
     - PRBS7
     - Waits until every byte shows a moving wire for 16 words. With the
       ladder at the middle code of CONFIG (16 after reset), each byte
       probes strobe codes 0, 2, 4 and so on to 126, then 127, until a
       passing run ends in a fail, and finds both edges of the first whole
       window to one code.
     - 8192
   * - 3
     - Vref training
     - PRBS7
     - Searches the window's edges at ladder codes 4 apart, outward from
       the middle on both sides until the window is at least 2 codes
       narrower than the widest, then at every code within 2 of the centre
       of the widest ones, and takes the centre of the widest codes.
     - 16384
   * - 4
     - re-centring
     - PRBS7
     - Walks the strobe to the centre of the window at the chosen ladder
       code and checks it there.
     - 1024
   * - 5
     - word alignment
     - framing
     - Rotates each byte until its nine wires show the marker in the same
       word once a frame, going round the eight rotations twice, and holds
       back the earlier byte's FIFO read so that both bytes show it in the
       same word.
     - 2048
   * - 6
     - margin check
     - PRBS7, then framing
     - Runs after a training (Section 5.4). Probes the trained
       code plus and minus MARGIN, walks the strobe back and repeats word
       alignment.
     - 4096

A strobe code is probed as follows. The code moves one unit a word cycle.
Once it reaches the code to be measured, the byte's toggle, gearbox and FIFO
are held in reset for 2 word cycles, the PRBS7 checkers are blanked for
8 words and 32 words are counted. The code passes only when each of the
byte's nine wires delivers its 32 words without a bit error and with 64 to
192 ones in its 256 bits.

The skew training that the architecture places between Vref training and
re-centring belongs to release 5 and is not in this logic.

5.2 Far-end requests
--------------------

The far die's transmitter is set through that die's registers, so the
sequencer asks firmware for each pattern. It writes the pattern to REQUEST
and raises ``irq``. Firmware sets the far die's CONFIG.tx_pattern to it and
writes ACK. The table gives the requests of each run.

.. list-table:: Far-end requests
   :header-rows: 1
   :widths: 24 76

   * - Run
     - Requests, in order
   * - Training (CONTROL.start)
     - static, PRBS7, framing
   * - Margin check (CONTROL.margin)
     - PRBS7, framing

An acknowledge that does not come within ACK_LIMIT word cycles (3000 after
reset) sets far_end_no_ack. The wait for an acknowledge is counted in
CYCLES but not in any phase's time-out. The far die may switch its pattern
later than its acknowledge, and each phase waits for the pattern to arrive
as described in Section 5.1.

5.3 Training time
-----------------

The training time is counted in the logic's word cycles at 150 MHz, from
start to done, with each of the three far-end requests acknowledged
150 word cycles after the interrupt. The table gives it at each corner.
The times and the trained codes are logic on the model, from the sign-off
run of commit c01cff8. The word cycles are those of the logic bench on the
committed lane tables (``signoff sim signoff/hardix.toml logic``, Hardix
design review, Section 4.1), which give the same times.

.. list-table:: Training time
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Training time (stretch, at most 40 µs)
     - 32.7 µs
     - 27.7 µs
     - 24.2 µs
     - 38.7 µs
   * - Word cycles
     - 4911
     - 4157
     - 3635
     - 5800
   * - Trained strobe code, reference code (byte 0)
     - 60, 16
     - 34, 16
     - 17, 13
     - 77, 17

The time of each phase is not recorded apart, and the time-outs of
Section 5.1 bound it. On the tables with the dies' supplies 120 mV apart,
written by the same model runs, the logic bench trains in 23.4 µs to
39.1 µs.

5.4 Margin check and retraining
-------------------------------

After a training that ended without a flag, firmware can write
CONTROL.margin at any time. The check probes the trained strobe code plus
and minus MARGIN (8 codes after reset), walks the strobe back and repeats
word alignment. STATUS.margin_fail then shows whether retraining is due,
and firmware retrains by writing CONTROL.start. A far die that is late with
PRBS7 makes the first probe fail, which errs on the side of retraining.

The model gives the drift of the trained strobe against the data with the
compute die's supply and with temperature. It splits the room above
0.15 UI of strobe margin equally between a supply step and a temperature
step, each rounded down to whole 5 mV and 5 °C, and gives the margin left
after both. The table gives these model figures from the model bench's
runs under ``make tables`` (``signoff sim signoff/hardix.toml model
--corner CORNER --samples 0 -j 1``, Hardix slice model, Section 6), which
wrote the committed lane tables.

.. list-table:: Drift and retraining steps (model)
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Drift with the compute die's supply
     - −61.53 ps/10 mV
     - −78.52 ps/10 mV
     - −80.12 ps/10 mV
     - −42.94 ps/10 mV
   * - Drift with temperature
     - 2.402 ps/°C
     - 1.984 ps/°C
     - 1.967 ps/°C
     - 1.960 ps/°C
   * - Supply step before retraining
     - 5 mV
     - 5 mV
     - 0 mV
     - 10 mV
   * - Temperature step before retraining
     - 20 °C
     - 20 °C
     - 10 °C
     - 25 °C
   * - Margin after both steps
     - 0.1797 UI
     - 0.1587 UI
     - 0.1921 UI
     - 0.1795 UI

The model bench of the sign-off run of commit c01cff8 gave a drift of −62,
−79, −80 and −43 ps per 10 mV and a margin after the step of 0.180, 0.159,
0.186 and 0.179 UI. The strobe path is far more sensitive to the compute
die's supply than the data path. From 5 % above to 5 % below the supply at
typ its delay at the trained code grows from 1.87 ns to 2.62 ns, while the
data path from pad to sampler moves by 8 ps. A supply step of 0 mV to 10 mV
is too small to serve as a retraining rule, so retraining must rest on the
periodic margin check.

6 C interface
=============

The C training library (``c/hardix.h`` and ``c/hardix.c``, plain C99)
runs the training from firmware over two ports that the platform
supplies, one for the slice and one for the far die. Each port is a
register-access function with a context handle, and the slice's port
also has a reset function that drives ``rst_n``. The library starts the
sequencer, follows STATUS, answers each far-end request by setting the
far die's CONFIG.tx_pattern and writing ACK, and reads every result.
Every wait is a count of STATUS reads, never wall-clock time. The calls,
the settings and the test are described in the Hardix C training
library, Sections 3 to 7.

The calls are listed in the table.

.. list-table:: Calls of the C library
   :header-rows: 1
   :widths: 30 70

   * - Call
     - Function
   * - ``hardix_defaults``
     - Settings at the slice's reset values and the library's limits
   * - ``hardix_open``
     - Takes both ports and the settings and puts the slice in reset
   * - ``hardix_train``
     - Releases reset, checks ID, writes the settings, runs the whole
       training and records its supply and temperature
   * - ``hardix_margin_check``
     - Runs the margin check after a training without a flag
   * - ``hardix_retrain_due``
     - Tells whether the supply or temperature has moved past its step
   * - ``hardix_retrain``
     - Trains again when a step is due, otherwise runs the margin check
       and trains again only when a probe failed
   * - ``hardix_hold_reset``
     - Puts the slice in reset and marks it untrained

Every fail flag returns its own code, as the table shows. A failed
register access, the poll limit, a sequencer that never turns busy and a
wrong identity leave the slice in reset, so that no half-trained code
stays on its outputs. A run that ends with a flag leaves it out of reset,
because the sequencer has halted and the registers name the failure.

.. list-table:: Return codes of the C library
   :header-rows: 1
   :widths: 8 34 58

   * - Code
     - Name
     - Slice afterwards
   * - 0
     - ``HARDIX_OK``
     - Trained
   * - 1 to 7
     - ``HARDIX_OUT_OF_TRIM_RANGE``, ``HARDIX_NO_EYE``,
       ``HARDIX_NO_VREF_RANGE``, ``HARDIX_STROBE_LOST``,
       ``HARDIX_ALIGNMENT_FAILED``, ``HARDIX_FAR_END_NO_ACK``,
       ``HARDIX_TIMEOUT``
     - Halted with the flag set, out of reset
   * - 8
     - ``HARDIX_MARGIN_FAIL``
     - Trained and aligned, retraining due
   * - 9 to 12
     - ``HARDIX_ACCESS_FAILED``, ``HARDIX_POLL_LIMIT``,
       ``HARDIX_NOT_STARTED``, ``HARDIX_WRONG_IDENTITY``
     - In reset
   * - 13, 14
     - ``HARDIX_NOT_TRAINED``, ``HARDIX_BAD_ARGUMENT``
     - Unchanged, nothing accessed

The library's test runs it through the Verilated slice on every lane
table and against the sequencer alone (``make c-test``, 41 cases and no
failure on commit 2b4ca94, about 12 CPU seconds). On the tables as they
stand, up to six of the 36 trim codes (at slow_cold) end one step from the
sequencer's own, because the lane draws its vote noise from one stream
that the library's different access timing shifts. With the noise set to
zero every code is equal. This stands open in the list of open items.

7 Model budget
==============

The model predicts the eye width common to all 16 bits at a bit error ratio
of 1e-12 by peak-distortion analysis. It sums the worst bit pattern of the
victim's rising and falling pulse responses and of both aggressors'
crosstalk, all simulated on the schematic blocks at the corner, at both
sampler inputs, and subtracts the timing items of the budget from the open
interval at a threshold moved either way by the threshold error. The model
bench prints the timing items of the byte with the narrower eye. The table
gives the items.

.. list-table:: Timing and threshold budget at 1e-12
   :header-rows: 1
   :widths: 50 20 30

   * - Item
     - Width
     - Source
   * - Random jitter, 5 ps rms on data and on strobe, ±7.03 sigma
     - 99.4 ps
     - specification
   * - Strobe deterministic jitter, 30 ps peak
     - 60 ps
     - specification
   * - Half-to-half skew, or the model's own skew at the trained code
       where larger
     - 20 ps
     - specification's limit
   * - Per-bit skew within a byte, ±15 ps
     - 30 ps
     - architecture
   * - Sampler aperture
     - 30 ps
     - architecture
   * - Threshold error either way, 12 mV of trim residual and half a
       ladder step
     - from the eye's slope
     - specification's limit and the ladder's simulated step
   * - ISI and crosstalk at the sampler
     - from the eye
     - block simulations

The eye width at 1e-12 is an estimate. It assumes these conditions:

* Random jitter of 5 ps rms on data and strobe and 30 ps peak of
  deterministic jitter on the strobe, and no other jitter.
* No random voltage noise at the sampler beyond the threshold error. The
  front end's simulated output noise enters only the calibration votes of
  the lane tables, and the StrongARM's own noise is not included.
* DBI letting at most five of a byte's nine wires, the DBI wire among them,
  switch in one UI. With the channel's two coupled neighbours this limit
  does not bind.
* Each aggressor's crosstalk at the worst of −15 ps, 0 and +15 ps of skew
  to the victim.
* The front end taken as linear around each edge, and the step responses at
  the sampler inputs taken with both StrongARMs in precharge, so their
  kickback is left out.

The table gives the model's figures from the model bench of the sign-off run
of commit c01cff8.

.. list-table:: Model eye at 1e-12
   :header-rows: 1
   :widths: 32 14 13 13 14 14

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Eye width common to all 16 bits
     - at least 0.4 UI
     - 0.571 UI
     - 0.553 UI
     - 0.466 UI
     - 0.604 UI
   * - Trained strobe to the nearer edge, model alone
     - at least 0.15 UI
     - 0.274 UI
     - 0.253 UI
     - 0.222 UI
     - 0.290 UI
   * - Eye width, memory die 120 mV above, then below, the compute die
     - reported
     - 0.529, 0.549 UI
     - 0.518, 0.535 UI
     - 0.417, 0.475 UI
     - 0.583, 0.525 UI

The model's margin of 0.222 UI to 0.290 UI is taken from each sampler's
clock pin. On transistors the samplers decide 126 ps to 211 ps later, and
the same codes leave 0.012 UI to 0.145 UI from the decision to the edge of
this eye (Section 4.2). At slow_cold the model's eye at the sampler inputs
is lower and narrower than the transistors' by more than 20 %, because the
nonlinear front end gives its step responses differently from data.

8 Limits of the verification
============================

8.1 Transistor runs
-------------------

The lane compares 128 bits at each corner, in a transient of 150 UI. That
shows that the lane works on the trained codes. It proves no error rate,
and ngspice's devices carry no noise in transient. Each error ratio in this
datasheet is the model's estimate of Section 7. Mismatch is run at typ only,
with 30 fixed seeds. The transmitter and front-end block benches run at typ
only, because the lane carries both at every corner.

8.2 Schematic and extracted views
---------------------------------

The capture cell (both followers, both stub buffers, both StrongARMs with
their SR latches and the five retiming latches, 346 devices) is drawn. In
the sign-off run of commit c01cff8 it had zero DRC errors in the kit's
KLayout deck and matched its schematic by LVS, and its capacitance-only
extraction, with 751.2 fF of wiring, replaces the schematic in the lane,
sampler, skew, decision and trim-transfer benches. The input amplifier with
its dividers, the strobe path (input amplifier, strobe receiver, swap, delay
line, trunk root and toggle), the transmitter, the driver, the ladder, the
1:4 trees and the other lanes of the byte are schematics, simulated with
junction areas and estimated wire loads. The model's block simulations are
schematic throughout, and their StrongARM carries no wire load on its
integrating nodes. The logic is simulated under Verilator and Icarus and has
not been through the stock OpenROAD flow.

8.3 Crossed corners
-------------------

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's supply and temperature ranges that the sign-off corners
leave out, by ``make crossed`` on schematics (Hardix design review,
Section 7). The table gives these corners.

.. list-table:: Crossed corners
   :header-rows: 1
   :widths: 20 16 14 20 30

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives (res, cap, hbt)
   * - fast_hot_low
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - slow_bcs
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - fast_wcs
     - ff
     - 1.26 V
     - −40 °C
     - wcs

The channel, divider, sampler, skew, transmitter, driver, deserializer and
front-end benches met their rows at all three. The trim-transfer bench on
the real splitter, with the capture cell still schematic (commit f37d051),
gave a largest step of 4.65 mV at fast_hot_low and 4.525 mV at slow_bcs
against the 4 mV of the project row. That bench was not run on the real
splitter at fast_wcs, the delay bench was not run at the crossings, and
the extracted capture cell was not run there.

8.4 Open items
--------------

The table gives the open items of the sign-off, with their reasons. The
release that closes it is named where it is planned.

.. list-table:: Open items
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - hardix:spec:flow_setup_slack
     - The stock flow of the logic (make flow, outside CI) routes globally
       without overflow, but its repair after the clock tree stops at
       -0.254 ns of setup at the slow corner, and its detailed routing
       does not finish in the run's time after 41 CPU minutes to global
       routing (Hardix design failures, Section 15.2).
   * - hardix:spec:flow_hold_slack
     - Not measured, because the stock flow's detailed routing does not
       finish in the run's time; +0.083 ns when its repair ended (Hardix
       design failures, Section 15.2).
   * - hardix:spec:flow_violations
     - Not measured, because the stock flow's detailed routing does not
       finish in the run's time (Hardix design failures, Section 15.2).
   * - hardix:spec:half_skew_mismatch
     - 30 seeds at typ, extracted capture cell: the strobe skew between the
       delay line's two chains dominates and the per-byte skew trim is not
       built (release 5; Hardix design failures, Section 11.6).
   * - hardix:spec:strobe_margin_lane
     - The drawn StrongARMs decide 126 to 211 ps after their clock and the
       model times each sampler from its clock pin, so the logic's code
       leaves 0.012 to 0.145 UI from the decision to the model's eye edge
       (release 5; Hardix design failures, Sections 10.18 and 13.8).
   * - hardix:spec:model_sampler_height
     - Slow_cold: the model builds its sampler-input eye from step
       responses of the nonlinear front end and reads it far lower than the
       transistors (release 5; Hardix design failures, Section 10.18).
   * - hardix:spec:model_sampler_width
     - Slow_cold: the model's sampler-input eye is far narrower than the
       transistors' for the same cause (release 5; Hardix design failures,
       Section 10.18).
   * - hardix:spec:trim_step
     - Slow_hot: 4.52 mV against 4 mV on the extracted cell (make trim,
       signoff sim of commit 2b4ca94), partly the search's scatter at the
       top codes; the bench is outside CI for its cost (Hardix design
       failures, Section 14.3).
   * - hardix:spec:trim_range_up
     - Not run in CI: the trim-transfer bench takes 30 to 48 minutes a
       corner on two extracted capture cells and runs by make trim, where
       it was met at every corner (signoff sim of commit 2b4ca94; Hardix
       design failures, Section 14.3).
   * - hardix:spec:trim_range_down
     - Not run in CI: the trim-transfer bench takes 30 to 48 minutes a
       corner on two extracted capture cells and runs by make trim, where
       it was met at every corner (signoff sim of commit 2b4ca94; Hardix
       design failures, Section 14.3).
   * - hardix:spec:trim_reversals
     - Not run in CI: the trim-transfer bench takes 30 to 48 minutes a
       corner on two extracted capture cells and runs by make trim, where
       it was 0 at every corner (signoff sim of commit 2b4ca94; Hardix
       design failures, Section 14.3).
   * - capture:spec:half_skew
     - Tool: kind analog judges a row only when every block of its bench is
       drawn, and the skew bench must feed the cell from the undrawn strobe
       path, pads and input amplifier; hardix:spec:half_skew holds the same
       figure on the extracted cell at every corner.
   * - flow
     - Flow/run.tcl takes the logic through the stock flow but does not yet
       reach a routed design: it costs 41 CPU minutes to global routing,
       23 of them in pin access, and its detailed routing does not finish
       in the run's time, so it runs by make flow outside CI (Hardix design
       failures, Section 15.2).
   * - margin_scan
     - The forced-code margin scan of the transistor lane at typ and
       slow_hot is not built (release 4).
   * - release_check
     - Signoff run --release has not been run (release 4).
   * - c_library_trim_match
     - With the tables' vote noise, up to 6 of 36 trim codes from the C
       library end one step from the sequencer alone's, because the harness
       draws noise from one stream every tick and the library's access
       timing shifts it; equal without noise (Hardix C training library,
       Section 7).
   * - ci_cpu_budget
     - .ci/run took 535 CPU minutes of user time and 107 minutes on 8 cores
       (commit aa40bd4) against about 150, and is out of reach on 2; the
       lane, delay, model and 30-seed runs are held by their step limits
       and device evaluation (Hardix design failures, Sections 14.1 to
       14.3).
   * - lane_cpu
     - One lane run takes 33 to 37 CPU minutes on the extracted capture
       cell against 15, held by the strobe path's step limit and transistor
       count (Hardix design failures, Sections 11.4, 11.8 and 14.1).
   * - dr1_model_code_offset
     - Review DR-1: the logic's code, trained on the model, leaves under
       0.15 UI of strobe margin at slow_cold and no model mend is adopted
       (release 5; Hardix design failures, Section 10.18).
   * - dr17_supply_retrain
     - Review DR-17: the stated supply step is 0 to 10 mV, so retraining
       rests on the periodic margin check (Hardix design failures, Section
       10.19).
   * - crossed_trim_step
     - Crossed corners: the largest trim step on the capture cell exceeds
       DR-10's 4 mV at fast_hot_low and slow_bcs; a sixth magnitude bit at
       half the unit is needed, no design attempt yet (Hardix design
       failures, Section 6.11).
   * - deck_delay_stage_test
     - The delay bench's stand-in cannot see a deck that times a code from
       the wrong stage, nor a unit switch timed from the wrong node (Hardix
       design failures, Sections 9.14 and 12.7).
   * - strongarm_schematic_wire_load
     - The schematic StrongARM has no estimated wire loads on its
       integrating nodes and outputs; with them the logic trains the
       slow_cold ladder one code higher, where the lane reads 1 error in
       128 bits, so they wait for the model's sampling point (release 5;
       Hardix design failures, Section 13.7).
   * - trim_bench_cost
     - The trim-transfer bench takes 30 to 48 minutes a corner on the
       extracted cell, too long for CI, set by its decisions a code and two
       extracted cells a cycle (Hardix design failures, Section 14.3).

