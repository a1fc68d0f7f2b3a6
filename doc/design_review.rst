===================
Hardix design review
===================

1 Review of the plan
====================

The plan was reviewed before design work by working concrete cases through
it (headroom, range, start-up, sequences and budgets at the worst corner).
Every finding below is carried into the plan. The table gives the failing
case, its severity, the fix, the test or run that covers it and whether that
test has run. A run named here is a schematic simulation unless it says
otherwise, and its figures are those of the run named in Section 3.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 6 26 8 26 20 14

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - The model knew the data delay but not the fixed strobe delay (about
       1 to 1.7 UI, moving 0.6 UI over corners), so a model-trained strobe
       code can sit on a data edge, worst at slow_hot.
     - serious
     - The model takes absolute strobe arrival times at every code, the data
       pad-to-sampler delay and the strobe pair's own channel response.
     - Delay bench with absolute delay per code at every corner. Lane bench
       reporting the model's code against the transistor eye centre.
     - Not run (model and delay bench are release 2). In release 1 the lane
       bench sets the code from transistor timing runs at five codes and
       prints ``strobe_miss_ps``, the clock's distance from the data eye
       centre at its first choice (−11.1 ps at typ, 1.3 ps at slow_hot).
   * - DR-2
     - Toggles changing on the same clk edge as the retiming flip-flops
       race, and nine free-running toggles start in random states.
     - serious
     - One toggle per byte at the trunk root, changing on the rising edge of
       clk, with its reset retimed onto a known clk edge. The TX toggle
       clocks the TX gearbox.
     - Bench ``deser_start``: the byte toggle and 1:4 tree from both toggle
       start states. Gearbox testbench with the RX divider released late.
     - Run at every corner: 0 mismatched bits over 16 words in both start
       states (project rows ``deser_start_mismatch`` and
       ``deser_start_words``). The gearbox testbench passes its
       late-release cases.
   * - DR-3
     - Every rotation of PRBS7 is PRBS7, so a self-synchronising checker
       passes any rotation and DBI decodes the wrong beat.
     - serious
     - A framing pattern with one marker a word after training, rotation
       until all nine wires agree, a time-out and an alignment-failed flag.
     - Logic-bench cases with every start rotation and one where alignment
       fails.
     - Not run (logic is release 2). The gearbox testbench reproduces the
       false match and bounds its own latency search.
   * - DR-4
     - An open microbump reads all zeros, a stopped strobe delivers no words,
       and a cut window leaves the strobe 0.146 UI from an edge, yet
       training reports done.
     - serious
     - Full count of valid words and a plausible share of ones on all nine
       wires, whole windows only, swap for a second UI of range, one flag
       per failure.
     - Logic-bench cases for a stuck lane, a stopped strobe, a window cut at
       both ends and no eye.
     - Not run (logic is release 2).
   * - DR-5
     - A coarse code step at slow_hot pulls a high node through its trip
       point, and a step down emits a narrow pulse that flips a toggle.
     - serious
     - The code moves one unit at a time, a single-unit step must add or
       drop no edge, and the byte is resynchronised after each change.
     - Bench ``delay_glitch``: one thermometer wire switched up and down at
       eight instants with the strobe running, clk and clkb edges counted.
     - Run at typ and slow_hot: 0 extra edges in 20 cycles of clk and
       clkb (project row ``delay_code_step_edges``). slow_cold and
       fast_cold not run yet.
   * - DR-6
     - The two dies' supplies 120 mV apart move the data centre 60 mV from
       the reference, costing 2·dV/S of width.
     - serious
     - A 5-bit reference ladder per byte, trained at the trained strobe
       code, with a flag at either end.
     - Model run with the supplies apart in both directions. Logic-bench
       Vref-training case.
     - Not run (model and logic are release 2). The ladder is built.
   * - DR-7
     - Sampler R uses one delay chain and sampler F the other, so chain
       mismatch appears as half-to-half skew, about 26 ps in the worst of
       30 seeds.
     - serious
     - Strong cross-coupling between the chains, the skew bench from the
       strobe pad at the first and last code under mismatch, and a 3-bit
       skew trim as the fallback.
     - Skew bench and its 30-seed run at codes 0 and 127.
     - Not run (skew bench is release 2). The cross-coupled stage is built.
   * - DR-8
     - With copper's temperature coefficient the loss reaches −3.35 dB at
       125 °C and the slow_hot eye closes to 0.28 UI.
     - serious
     - The channel is held at −2.0 dB at every corner, coupling is
       0.03 pF/mm a side and the driver is 50 ohm or less at slow_hot.
     - Channel bench at every corner (project row ``channel_loss``) and the
       channel test comparing the pulse with the inverse FFT of S21.
     - Run at all four corners and in the unit tests.
   * - DR-9
     - Eight large units on one node gave 47 ps steps at slow_hot and an
       edge of about 890 ps, longer than the half period.
     - serious
     - 16 stages of eight small units (128 units, 7-bit code), about 8 ps
       steps at fast_cold and 20 ps at slow_hot, swap for the second UI.
     - The delay rows at every corner, and the clk swing at the sampler at
       the last code at slow_hot.
     - Strobe bench at every corner on codes 0, 1, 64, 126 and 127: clk
       swings 1.165 V at code 127 at slow_hot and the last step is 36 ps.
       The delay rows' own bench, over all codes, is release 2.
   * - DR-10
     - The smallest MIM capacitor on a 15 fF node gives about 18 mV a trim
       step.
     - serious
     - Switched MOS capacitors or a trim current, with a pad-referred step
       of 4 mV or less and a range of at least ±60 mV.
     - Sampler rows at every corner and in the 30-seed run, and a trim
       transfer sweep.
     - Frontend bench prints the trim step and range at typ. Sampler rows
       not run (release 2).
   * - DR-11
     - Tying both amplifier inputs to the halved reference hides the
       dividers' ratio mismatch, about 6 mV sigma.
     - moderate
     - In calibration the pad-side divider's resistive leg moves from the
       pad to the reference.
     - The sampler bench's netlist holds the dividers and switches, under
       mismatch.
     - Not run (sampler bench is release 2). The switches are in the
       ``input_amp`` leaf.
   * - DR-12
     - The load at the divider's middle node made the fast ratio 0.42
       against 0.5 at DC, with a 4 ns tail worth about 15 % of swing.
     - moderate
     - The pad-side capacitor equals the lower capacitor plus the middle
       node's load, the lower capacitor is at least five times that load,
       and the dividers total at least 50 kOhm.
     - Bench ``divider_step`` at every corner, flat within 2 % from 1 UI on.
     - Run at every corner (project row ``divider_settle``, Section 3).
   * - DR-13
     - The strobe path comes to 0.6 to 0.8 pJ/bit over 8 bits against
       0.5 booked.
     - moderate
     - The budget books 0.7 pJ/bit.
     - Energy row, with the strobe path's share reported by the lane bench.
     - Run at typ (Section 3).

2 Second review
===============

A second reading of the plan and the specification worked the cases below.
Nothing was simulated in that reading. Each case was checked against the
design as built, and the answer is given.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 30 34

   * - Item
     - Case
     - Answer
     - Cover
   * - R2-1
     - Swap only exchanges which sampler takes which strobe edge, so it adds
       no sampling phase modulo one UI. A 1.2 UI line at fast_cold can leave
       no whole eye inside its range under either swap setting.
     - Held for the first line, whose range was 1019 ps at fast_cold, under
       the two UI (1667 ps) that a whole eye needs.
     - Fixed. The stage now has two inverters in each chain, with four
       units on each of 32 nodes, and the line spans 1820 ps at fast_cold
       with steps of 36 ps or less at slow_hot (strobe bench, every
       corner, project row ``strobe_two_ui``). Swap is not counted as
       range, and the lane bench keeps the least code that centres the
       strobe. Trainer rule for release 2: search whole windows over the
       code range only, and test training from every starting phase.
   * - R2-2
     - The sequencer cannot make the far die send idle data, PRBS7 and the
       framing pattern, so a later phase times out between two chiplets.
     - Holds for the plan. The sequencer is not built.
     - Not built yet (``r2_far_end_handshake``). Rule for release 2: each
       phase names its far-end pattern, posts a request in a register and
       waits with a time-out for firmware's acknowledge.
   * - R2-3
     - Nothing aligns the two bytes, so 16-bit words can mix two transfers
       while every wire's check passes.
     - Holds for the plan. The word alignment logic is not built.
     - Not built yet (``r2_byte_alignment``). Rule for release 2: a framing
       marker that recurs every eight or more words, the earlier byte's
       FIFO read delayed until both bytes show it, and a test with unequal
       byte latencies.
   * - R2-4
     - At slow_hot a trained strobe deep in the line drifts by 200 ps or
       more with supply and temperature after training.
     - Holds for the plan. The lane bench already keeps the least code that
       centres the strobe.
     - Not built yet (``r2_strobe_drift``). Rule for release 2: the trainer
       chooses the whole eye with the least delay, the model carries a drift
       item, and retraining limits in voltage and temperature are stated.
   * - R2-5
     - The lane deck loads the ladder, trunk and toggle with one lane,
       where the byte has nine.
     - Held for the lane deck as first built, with one receiver on the
       ladder, trunk and toggle.
     - Fixed. The lane deck carries the other eight lanes on the byte's
       shared nets (``byte_load``): eight reference dividers on vref,
       sixteen stub buffers and 300 um more trunk on clk and clkb, and the
       clock gates and wire of eight 1:4 trees and gearbox registers on
       clk300. Their energy on the shared nets is counted in the strobe
       path's share.
   * - R2-6
     - If "idle" in calibration stops the strobe, the samplers and the FIFO
       get no clock and calibration fails.
     - Holds for the plan's wording. In the design the strobe's input
       amplifier has its calibration input tied low, so the strobe path
       never enters calibration.
     - Not built yet (``r2_cal_strobe_running``). Rule for release 2: in
       calibration DQ and DBI are held static while both strobes keep
       running, and the logic bench's votes depend on the received strobe.

3 Runs
======

The figures below come from schematic simulation in the sign-off run of
this release (``signoff run signoff/hardix.toml``), which runs each
bench at the corners its rows name. The channel test is a plain ngspice
run of the channel model alone.

.. list-table:: Review runs
   :header-rows: 1
   :widths: 22 28 50

   * - Item
     - Bench
     - Result
   * - DR-2
     - ``deser_start``
     - 0 mismatched bits over 16 words at typ, slow_hot, slow_cold and
       fast_cold
   * - DR-5
     - ``delay_glitch``
     - 0 extra edges over 20 cycles at typ and slow_hot
   * - DR-8
     - ``channel``
     - −2.0007 dB (typ), −2.0233 dB (slow_hot), −1.9849 dB (slow_cold),
       −1.9796 dB (fast_cold) at 600 MHz
   * - DR-8
     - ``tests/test_channel.py``
     - Pulse against the inverse FFT of S21 within 0.015 % of the
       0.979 V peak, −2.0004 dB at 600 MHz
   * - DR-10
     - ``frontend``
     - Pad-referred trim step 3.52 mV at most and range ±91.1 mV at typ,
       0 errors in 68 bits
   * - DR-12
     - ``divider_step``
     - 0.39 % (typ), 1.29 % (slow_hot), 1.19 % (slow_cold), 1.47 %
       (fast_cold) largest deviation from 1 UI on
   * - DR-13, R2-5
     - ``lane``
     - 2.04 pJ/bit at typ, of which the strobe path, ladder and toggle
       over 8 bits take 0.57 pJ/bit with the other eight lanes' loads on
       the trunk, toggle and ladder; 0 errors in 128 bits at every corner
