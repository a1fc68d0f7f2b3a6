====================
Hardix design review
====================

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
     - Run at every corner. The delay bench times all 128 codes (Section 5)
       and the model's strobe delays agree with it within 3 ps at the
       trained codes. The lane runs on the logic's code and prints
       ``strobe_miss_r_ps``, the sampler clock's distance from the
       transistor eye centre at the sampler input (Section 8). With the
       model's strobe timed from its drivers it is 2 ps to 58 ps early
       (35 ps to 111 ps before), which is open
       (``dr1_model_code_offset``).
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
     - Run: logic bench case ``word_alignment`` (Section 4).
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
     - Run: logic bench cases ``stuck_lane_stopped_strobe_no_eye`` and
       ``eye_cut_windows`` (Section 4).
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
       fast_cold run in release 2, with byte_load (Section 5).
   * - DR-6
     - The two dies' supplies 120 mV apart move the data centre 60 mV from
       the reference, costing 2·dV/S of width.
     - serious
     - A 5-bit reference ladder per byte, trained at the trained strobe
       code, with a flag at either end.
     - Model run with the supplies apart in both directions. Logic-bench
       Vref-training case.
     - Run: model bench with the dies 120 mV apart at every corner
       (Section 6) and logic-bench cases ``vref_CORNER_split_up``,
       ``vref_CORNER_split_down`` and ``vref_60mv_CORNER`` (Section 4).
   * - DR-7
     - Sampler R uses one delay chain and sampler F the other, so chain
       mismatch appears as half-to-half skew, about 26 ps in the worst of
       30 seeds.
     - serious
     - Strong cross-coupling between the chains, the skew bench from the
       strobe pad at the first and last code under mismatch, and a 3-bit
       skew trim as the fallback.
     - Skew bench and its 30-seed run at codes 0 and 127.
     - Run: skew bench at every corner and its 30-sample run at typ
       (Sections 5 and 8). The followers were made three times stronger
       (Hardix design failures, Section 11.5), and the delay line, swap
       and strobe receiver were resized for matching (Section 11.6). The
       30-sample run still misses the limit (median 24.1 ps, worst
       52.5 ps), so the row is open and the per-byte skew trim is
       needed.
   * - DR-8
     - With copper's temperature coefficient the loss reaches −3.35 dB at
       125 °C and the slow_hot eye closes to 0.28 UI.
     - serious
     - The channel is held at −2.0 dB at every corner, coupling is
       0.03 pF/mm a side and the driver is 50 ohm or less at slow_hot.
     - Channel bench at every corner (project row ``channel_loss``) and the
       channel test comparing the pulse with the inverse FFT of S21. Bench
       ``driver_rout`` at every corner (project row ``driver_rout``): the
       driver fed by its selector, each pad with its ESD held 50 mV from
       the rail it is pulled to, the worse of pull-up and pull-down.
     - Run at all four corners and in the unit tests. ``driver_rout``
       gives 25.4 ohm (typ), 34.6 ohm (slow_hot), 29.4 ohm (slow_cold) and
       17.9 ohm (fast_cold), the pull-up the worse except at fast_cold
       (``signoff sim`` at each corner with the deck of commit fb4b800,
       schematic).
   * - DR-9
     - Eight large units on one node gave 47 ps steps at slow_hot and an
       edge of about 890 ps, longer than the half period.
     - serious
     - 16 stages of eight small units (128 units, 7-bit code), about 8 ps
       steps at fast_cold and 20 ps at slow_hot, swap for the second UI.
     - The delay rows at every corner, and the clk swing at the sampler at
       the last code at slow_hot.
     - Run at every corner: the delay bench over all 128 codes
       (Section 5). In the sign-off run of commit 736eca1 the range is
       2693 ps (typ), 4164 ps (slow_hot), 3816 ps (slow_cold) and
       1784 ps (fast_cold), and the largest step 24.5 ps, 48.2 ps,
       40.7 ps and 17.3 ps. At slow_hot the last step is 36.4 ps and clk
       duty at code 127 is 49.4 %. A rerun at slow_hot on commit 9007649
       (``signoff sim``, 1010 CPU seconds) gave the same steps and range,
       and clk at the trunk swings 1.157 V at code 127 on the 1.14 V
       supply. The bench reads the swing at the trunk, not at the sampler
       pins. The cause of the 48.2 ps step is discussed in Hardix design
       failures, Section 9.13.
   * - DR-10
     - The smallest MIM capacitor on a 15 fF node gives about 18 mV a trim
       step.
     - serious
     - Switched MOS capacitors or a trim current, with a pad-referred step
       of 4 mV or less and a range of at least ±60 mV.
     - Sampler rows at every corner and in the 30-seed run, and a trim
       transfer sweep.
     - Run: sampler bench at every corner and its 30-sample run, and the
       trim-transfer bench ``sampler_trim`` (Section 5), whose largest
       step was 2.53 mV to 3.65 mV over the four corners on the release-2
       fixture. On the real splitter and the extracted cell it runs by
       ``make trim`` outside CI at every corner (R3-3, Section 9).
   * - DR-11
     - Tying both amplifier inputs to the halved reference hides the
       dividers' ratio mismatch, about 6 mV sigma.
     - moderate
     - In calibration the pad-side divider's resistive leg moves from the
       pad to the reference.
     - The sampler bench's netlist holds the dividers and switches, under
       mismatch.
     - Run: the sampler bench calibrates through the switches and the
       dividers, in its 30-sample run too (Section 5). The switch moves
       the reference's load, so ``vref_exit`` takes the byte's nine
       lanes out of calibration together (row vref_exit_settle).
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
     - The budget books 0.7 pJ/bit. The line, swap and receiver were
       since enlarged for matching (Hardix design failures, Section
       11.6), and the strobe path now takes about twice that.
     - Energy row at every corner. The delay bench reports the strobe
       path's energy at codes 0 and 127 (stretch rows
       ``strobe_energy_code0`` and ``strobe_energy_code127``), and probe
       runs of its circuit give it at the trained codes (Hardix design
       failures, Section 9.15).
     - Run at every corner. The strobe receiver, swap, line, trunk root,
       toggle and the byte's 18 stubs take 1.416 pJ/bit at typ (code
       60), 1.103 at slow_hot (34), 0.949 at slow_cold (17) and 1.705 at
       fast_cold (77), 36 % to 41 % of the lane's total, in probe runs on
       the schematic. The lane's total meets the 6 pJ/bit limit
       (Section 9).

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
       units on each of 32 nodes. In the sign-off run of commit 736eca1
       the delay bench gives a range of 1784 ps at fast_cold, the shortest
       of the four corners (2693 ps at typ, 4164 ps at slow_hot and
       3816 ps at slow_cold), against the two UI of project row
       ``strobe_two_ui``, with steps of 48.2 ps or less (slow_hot). Swap
       is not counted as range, and the lane bench keeps the least code
       that centres the strobe. The trainer takes whole windows only and
       is tested from every starting phase (logic bench, Section 4).
   * - R2-2
     - The sequencer cannot make the far die send idle data, PRBS7 and the
       framing pattern, so a later phase times out between two chiplets.
     - Holds for the plan. The sequencer is not built.
     - Built. Each phase names its far-end pattern in a request register
       and waits with a time-out for firmware's acknowledge (logic bench
       cases ``far_end_requests`` and ``phase_timeouts``, Section 4).
   * - R2-3
     - Nothing aligns the two bytes, so 16-bit words can mix two transfers
       while every wire's check passes.
     - Holds for the plan. The word alignment logic is not built.
     - Built. A framing marker recurs every eight words and the earlier
       byte's FIFO read is held back until both bytes show it (logic bench
       case ``unequal_byte_latency``, Section 4).
   * - R2-4
     - At slow_hot a trained strobe deep in the line drifts by 200 ps or
       more with supply and temperature after training.
     - Holds for the plan. The lane bench already keeps the least code that
       centres the strobe.
     - Built. The trainer takes the whole eye with the least delay, and the
       model bench gives the drift and the retraining step (Section 6). The
       supply step comes out at 0 to 10 mV, so retraining rests on the
       margin check (``dr17_supply_retrain`` in the open items).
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
     - Built. DQ and DBI are held static in calibration while both strobes
       run, and the logic bench's votes exist only while the received strobe
       runs (Section 4).

3 Runs of release 1
===================

The figures below come from schematic simulation in the sign-off run of
release 1 (``signoff run signoff/hardix.toml``), which runs each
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

4 Logic bench
=============

The logic bench runs the slice logic under Verilator and closes its loops
around the model's per-corner lane tables. Its lane plays each sampler's
calibration votes from the table's offset and trim transfer, with the
divider's middle node settling after calibration is entered and after each
trim change, and plays the received words at each strobe code, swap and
ladder code from the window records. Votes and words exist only while the
byte's received strobe runs. Its far end sets each requested pattern
``ACK_CYCLES`` (150 word cycles) after the interrupt. The table gives the
review items that it covers and the case of each. A reset test in Icarus
counts the outputs of ``hardix_slice`` that are unknown after reset.

The logic departs from the plan in two respects. The coarse step of eye
training is two strobe codes, not eight, because the model's typ tables
show crossings of 4 to 6 codes between eyes about 33 codes wide, and the
slow corners' longer steps shrink them to about 3 codes, which wider steps
passed straight over (Hardix design failures, Section 8.7). Offset
calibration waits 10 words (66.7 ns), not 8, for the divider's middle
node, because the model's tables give it 55.6 ns at slow_hot and 60.9 ns
at slow_cold to settle to 1 mV.

.. list-table:: Review items covered by the logic bench
   :header-rows: 1
   :widths: 14 30 56

   * - Item
     - Case
     - Check
   * - DR-2
     - ``random_divider_start``
     - Four random clk300 phases and bit latencies train and then carry
       data at one latency on all 16 DQ.
   * - DR-3
     - ``word_alignment``
     - Every start rotation of byte 0 trains and carries data, and PRBS7
       in place of the framing pattern ends in ``alignment_failed``.
   * - DR-4
     - ``stuck_lane_stopped_strobe_no_eye``, ``eye_cut_windows``
     - A stuck DQ and an empty table end in ``no_eye``, a strobe stopped in
       training in ``strobe_lost`` on its own byte, and a window over the
       whole line in ``no_eye``.
   * - DR-5
     - ``code_step_resync``
     - The strobe code never moves more than one unit a word, every code
       where the walk stops is resynchronised, and the code stays put for
       the blanked and counted words.
   * - DR-6, DR-14
     - ``vref_CORNER_split_up``, ``vref_CORNER_split_down``,
       ``vref_60mv_CORNER``, ``vref_cut_window``
     - With the supplies apart the trained ladder code lies within one step
       of the table's data centre. The model's split tables put that centre
       within 3 codes of the middle, so each corner's table is also run
       with its ladder axis moved by 60 mV either way. A window of eye
       training that runs past code 0 at other ladder codes, on one side
       of the middle or at the data centre, still ends within one step of
       the centre with the strobe in the least-delay whole window.
   * - DR-15
     - ``offset_cal_CORNER``, ``offset_cal_far_end_lag``,
       ``offset_cal_wrong_pattern``
     - Every sampler ends within one trim step and twice the vote noise of
       zero. A far end 60 words late still calibrates, and one sending
       PRBS7 for the static pattern ends in ``far_end_no_ack``.
   * - DR-16
     - ``far_end_requests``
     - Three requests, each acknowledged 150 words after the interrupt and
       counted in the cycles. Late acknowledges add their wait.
   * - DR-17
     - ``margin_check_drift``
     - The margin check passes after training, fails after a drift of three
       codes towards the tighter edge, and retraining follows the drift.
   * - R2-1, R2-4
     - ``eye_every_start_phase``, ``eye_cut_windows``
     - Fourteen start phases over one UI, each ending in the centre of the
       whole window with the least delay.
   * - R2-2
     - ``far_end_requests``, ``phase_timeouts``
     - A missing or late acknowledge ends in ``far_end_no_ack``, and each
       phase's own time-out ends in ``timeout`` in that phase.
   * - R2-3
     - ``unequal_byte_latency``
     - Bytes 11 and 13 bits apart carry data at one latency on all 16 DQ.
   * - R2-6
     - every calibration case
     - Votes come from the words of the received strobe only.
   * - Untrimmable offset
     - ``offset_beyond_trim_range``
     - Offsets 30 mV beyond either end of the trim range end flagged
       ``out_of_trim_range``, not trained, with only those samplers in the
       range masks.

4.1 Runs of the logic bench
---------------------------

The bench ran as ``signoff sim signoff/hardix.toml logic`` on the model's
tables of all four corners and both supply splits, regenerated by
``make tables`` on the strobe path of this release: 35 cases, 0 failures
and 0 unknown outputs after reset. The table gives what the harness
trained on each table, as the model and lane benches use it, with the
ladder code against the table's data centre and the word cycles from
start to done, three far-end requests included. Where a table's least
delay whole window lies a UI earlier (typ_split_down), the strobe code
is about 39 codes lower.

.. list-table:: Training on the model's tables
   :header-rows: 1
   :widths: 28 18 22 16 16

   * - Table
     - Strobe codes
     - Ladder codes (centre)
     - Word cycles
     - Time (us)
   * - typ
     - 60, 60
     - 16, 16 (16)
     - 4911
     - 32.7
   * - typ_split_up
     - 59, 59
     - 14, 15 (15)
     - 5034
     - 33.6
   * - typ_split_down
     - 21, 21
     - 15, 15 (15)
     - 3805
     - 25.4
   * - slow_hot
     - 34, 34
     - 16, 16 (16)
     - 4157
     - 27.7
   * - slow_hot_split_up
     - 33, 33
     - 16, 17 (16)
     - 4372
     - 29.1
   * - slow_hot_split_down
     - 35, 36
     - 14, 15 (14)
     - 4980
     - 33.2
   * - slow_cold
     - 17, 17
     - 14, 13 (13)
     - 3635
     - 24.2
   * - slow_cold_split_up
     - 16, 16
     - 13, 13 (13)
     - 3508
     - 23.4
   * - slow_cold_split_down
     - 19, 19
     - 13, 13 (13)
     - 3573
     - 23.8
   * - fast_cold
     - 77, 78
     - 17, 17 (17)
     - 5800
     - 38.7
   * - fast_cold_split_up
     - 75, 76
     - 16, 16 (16)
     - 5694
     - 38.0
   * - fast_cold_split_down
     - 78, 79
     - 17, 17 (17)
     - 5869
     - 39.1

The reset test was also run once on a copy of the logic with the reset of
the strobe code register removed, outside the project, and counted one
unknown output. The planted fault of the out-of-range flag makes the bench
count 2 failures, both in ``offset_beyond_trim_range``.

5 Sampler, skew and delay benches
=================================

These benches were added in release 2 for DR-1, DR-5, DR-7, DR-9, DR-10
and DR-11. Every figure below is a schematic simulation through
``signoff sim`` at the corner named, with nominal devices unless a
sample is named. The table gives what each bench does.

.. list-table:: Benches of release 2
   :header-rows: 1
   :widths: 16 14 70

   * - Bench
     - Items
     - Method
   * - ``sampler``
     - DR-10, DR-11
     - The capture cell with its dividers, calibration switches, both
       followers, both StrongARMs and SR latches, the ladder at code 16,
       the pad behind a 50 ohm kit resistor with its plate and ESD, and
       the samplers clocked through the trunk root and their own stubs.
       Calibration mode first: a successive approximation of both
       halves' codes, sign then magnitude, one decision a step, read just
       after clk falls. Data mode then starts from its own
       operating point, and the pad is searched for each half's
       threshold with the found code and with code 0. Figures are the
       worse half's pad-referred magnitudes.
   * - ``sampler_trim``
     - DR-10, R3-3
     - Two capture cells (input amplifier, both followers, stub buffers,
       both samplers with their SR latches and retiming), one for each
       trim sign, each fed from its own pad through 50 ohm with its plate
       and ESD and clocked through the trunk root and its own stubs. The
       reference is the ladder at the code that the logic trains at the
       corner (``benches/ref_codes.spice``) with nine reference dividers
       on it. Each sampler is searched over all 32 codes of its sign on
       its own pad turns: the pad moves to F's probe after R's edge and
       to R's after F's, as data does, so each probe is chosen knowing
       the decision it follows. At each code the thresholds after a 0 and
       after a 1 are bracketed to 0.25 mV and the code's threshold is
       their middle. Figures are the worse half's largest
       step between adjacent codes, its smaller shift at the top code of
       each sign and the count of steps of the wrong sign. Before
       release 3 the bench fed each follower from an ideal source
       through 4.4 kOhm (R3-3).
   * - ``skew``
     - DR-7
     - Strobe drivers, 3 mm wires, pads and the strobe block with
       byte_load, and the data driver, wire and pad into the capture
       cell. One transient starts at code 127 with both strobe pads
       released from mid-supply, and drops to code 0 after its measures.
       The code-0 edge is the first to enter the line after the switch,
       followed stage by stage to the sampler pins. Four data edges reach
       the followers in the code-127 part at the centre of each half of
       the clock period, both directions in both halves. The reference
       is the ladder at the code that the logic trains at the corner,
       loaded by the byte's nine reference dividers (R3-1). The data
       part is the difference of the two halves' eye centres, each the
       mean of its four crossings, and the worst single-edge difference
       is printed beside it (R3-2). The figure adds the data part to the
       worse strobe skew (sampler F's clock against sampler R's, less
       half a period), as magnitudes.
   * - ``delay``
     - DR-1, DR-9
     - The strobe path with byte_load and the lane's two stubs, all 128
       codes in one transient. Unit c is switched a quarter period away
       from the transitions of the node it loads (the stage's inner
       nodes for codes 1 to 16, 33 to 48, 65 to 80 and 97 to 112, its
       outputs otherwise), and the two transitions that
       pass that stage next are followed to sampler R's and F's clock
       pins, so each measured edge saw exactly one code. The 128 delays
       of both clocks go to ``delays.txt`` in the run folder.
   * - ``delay_glitch``
     - DR-5
     - Unit 65 switched on and off just ahead of a rising and of a
       falling transition of its node, with byte_load on the shared nets,
       and clk and clkb edges counted over whole periods.
   * - ``vref_exit``
     - DR-11
     - The ladder at code 16 with nine front ends (input amplifier and
       both followers) on it, their pads with their plates held by the
       far end's drivers, and all nine calibration lines falling on one edge through
       register-sized inverters. Run with all pads low and with all pads
       high. The figures are the time from the exit until vref stays
       within 1 mV of its final value, its largest excursion, and the
       shift between calibration and data mode, the worse of the two
       runs.

The measures inside every bench deck are tested by running the deck
unchanged on behavioural stand-ins with known thresholds, trim steps,
skews, delay steps, edge counts and settling (tests/deck_*.test, through
tests/deck_harness.tcl), with the worse half, edge, code or level on
each side in turn and with missing or stuck inputs that must stop the
deck. The findings of those runs, and the mends to the decks, are in
Section 12 of the failure notes.

The table gives the figures of these benches from the sign-off run of
commit c3b088e, with the wall time of each run while eight runs shared
the 8-core machine, which is close to its CPU time. The sign-off run of
commit 736eca1 gave the same figures, and the ``vref_exit`` rows come
from it.

.. list-table:: Figures of the release 2 benches (schematic)
   :header-rows: 1
   :widths: 18 16 50 16

   * - Bench
     - Corner
     - Figures
     - Time
   * - ``sampler``
     - typ
     - 0.18 mV trimmed, 0.08 mV untrimmed
     - 39 s
   * - ``sampler``
     - slow_hot
     - 0.18 mV trimmed, 0.08 mV untrimmed
     - 29 s
   * - ``sampler``
     - slow_cold
     - 0.21 mV trimmed, 0.11 mV untrimmed
     - 31 s
   * - ``sampler``
     - fast_cold
     - 0.18 mV trimmed, 0.08 mV untrimmed
     - 47 s
   * - ``sampler``
     - typ, 30 samples
     - trimmed 4.96 mV at worst (sample 12), untrimmed median 10.3 mV and worst 34.5 mV
     - 41 s a sample
   * - ``sampler_trim``
     - typ
     - step 3.40 mV at most, +92.5 mV and -92.9 mV at the top codes, 0 reversals
     - 175 s
   * - ``sampler_trim``
     - slow_hot
     - step 3.65 mV at most, +100.4 mV and -100.7 mV, 0 reversals
     - 160 s
   * - ``sampler_trim``
     - slow_cold
     - step 2.53 mV at most, +69.5 mV and -68.5 mV, 0 reversals
     - 211 s
   * - ``sampler_trim``
     - fast_cold
     - step 3.40 mV at most, +91.8 mV and -92.5 mV, 0 reversals
     - 208 s
   * - ``skew``
     - typ
     - data 4.72 ps, strobe 3.45 ps, combined 8.17 ps
     - 80 s
   * - ``skew``
     - slow_hot
     - data 7.42 ps, strobe 7.43 ps, combined 14.85 ps
     - 81 s
   * - ``skew``
     - slow_cold
     - data 8.32 ps, strobe 5.39 ps, combined 13.71 ps
     - 78 s
   * - ``skew``
     - fast_cold
     - data 2.31 ps, strobe 4.41 ps, combined 6.72 ps
     - 71 s
   * - ``skew``
     - typ, 30 samples
     - combined median 24.1 ps, worst 52.5 ps (sample 4), 18 of 30 over 20 ps
     - 84 s a sample
   * - ``delay``
     - typ
     - steps 15.1 ps to 24.5 ps, range 2693 ps, 2700 ps at code 0 and 5393 ps at code 127, duty 49.5 %
     - 1040 s
   * - ``delay``
     - slow_hot
     - steps 20.1 ps to 48.2 ps, range 4164 ps, 3763 ps at code 0 and 7927 ps at code 127, duty 49.4 %, last step 36.4 ps
     - 952 s
   * - ``delay``
     - slow_cold
     - steps 20.7 ps to 40.7 ps, range 3816 ps, 3451 ps at code 0 and 7267 ps at code 127, duty 49.3 %
     - 978 s
   * - ``delay``
     - fast_cold
     - steps 4.6 ps to 17.3 ps, range 1784 ps, 2001 ps at code 0 and 3785 ps at code 127, duty 49.8 %
     - 1092 s
   * - ``delay_glitch``
     - every corner
     - 0 extra edges
     - 109 s to 128 s
   * - ``vref_exit``
     - typ
     - settled 50.8 ns after the exit, excursion 41.2 mV, shift 2.53 mV
     - 38 s
   * - ``vref_exit``
     - slow_hot
     - settled 62.1 ns, excursion 49.4 mV, shift 3.46 mV
     - 32 s
   * - ``vref_exit``
     - slow_cold
     - settled 56.3 ns, excursion 29.8 mV, shift 1.68 mV
     - 33 s
   * - ``vref_exit``
     - fast_cold
     - settled 35.2 ns, excursion 39.1 mV, shift 2.21 mV
     - 34 s

With the planted fault of two swapped trim bits in the StrongARM, the
trim bench in a patched copy read 2 reversals (codes 15 to 16 and 47 to
48) and steps of 44.6 mV (typ), 48.2 mV (slow_hot) and 44.1 mV
(fast_cold), so both rows fail there. At slow_cold the patched copy's
search left one threshold outside the pad sweep and the bench printed no
figure, which fails too but catches nothing by itself.

The following was found with these benches.

- A sampler's threshold after a 1 lies 1.25 mV to 2.75 mV lower at the
  pad than after a 0, through kickback that the followers have not
  recovered by the next edge (Hardix design failures, Section 9.7). The
  trim bench takes the middle of that band, and the sampler bench's
  offsets carry up to half of it.
- Leaving calibration lifts vref by 11 mV for about 20 ns at typ with
  one lane on the ladder (Section 9.3 of the failure notes). With the
  byte's nine lanes leaving together (``vref_exit``), vref moves by
  29.8 mV to 49.4 mV and is back within 1 mV of its final value 35.2 ns
  (fast_cold) to 62.1 ns (slow_hot) after the exit. The first eye vote
  that the logic counts comes at least 29 words (193 ns) after the exit
  (request, 16 words of arrival, launch, resync and blanking), which is
  the row vref_exit_settle. Data mode sits 1.7 mV to 3.5 mV above
  calibration, because nine pad-side dividers leave the ladder. That is
  a shift of the threshold common to both halves, which the Vref
  training takes up, not a residual offset.
- The data skew between the two halves comes from the samplers'
  inputs: a follower whose sampler is evaluating is loaded more than
  one whose sampler is in precharge. The followers were tripled for it
  (Section 11.5 of the failure notes). Under mismatch the strobe part
  dominates (Section 11.6), and half_skew_mismatch is open.
- The delay bench costs 14 to 17 CPU minutes a corner. The sweep takes
  1.09 to 1.19 periods a code, close to the one period that gives both
  clocks an edge at every code, a 40 ps step limit moved single steps
  by up to 3 ps at slow_hot, and most of the time is in the device
  models (Section 9.10 of the failure notes).

6 Model bench
=============

The model bench simulates the blocks on transistors at each corner, builds
the peak-distortion model from them, trains the logic's harness on the
model's tables and prints the figures below (Hardix slice model,
Sections 2 to 5). Every figure is a model figure on schematic block
simulations, from the sign-off run of commit c3b088e at each corner.
The table gives the review items that the bench covers.

.. list-table:: Review items covered by the model bench
   :header-rows: 1
   :widths: 12 30 58

   * - Item
     - Figures
     - Result
   * - DR-1
     - strobe delay against code
     - The model takes the delay from the strobe drivers' inputs to both
       sampler clocks at codes 0, 32, 64 and 127 in one run, with
       byte_load on the trunk, a monotone piecewise cubic between them,
       the data steps launched at a selector and the data path to the
       sampler. The logic trained on the model's tables at strobe codes
       60 (typ), 34 (slow_hot), 17 (slow_cold) and 77 and 78 (fast_cold)
       for bytes 0 and 1. The lane bench reports the model's code against
       the transistor eye (Section 8).
   * - DR-6, DR-14
     - ``eye_width_split_up_ui``, ``eye_width_split_down_ui``
     - With the dies' supplies 120 mV apart and the ladder code that the
       logic chose on the split tables, the eye width is 0.529 UI
       and 0.549 UI at typ, 0.519 UI and 0.535 UI at slow_hot, 0.418 UI and
       0.475 UI at slow_cold, and 0.583 UI and 0.532 UI at fast_cold
       (memory die high, then low).
   * - DR-8
     - ``eye_width_ui``
     - 0.571 UI (typ), 0.553 UI (slow_hot), 0.456 UI (slow_cold) and
       0.604 UI (fast_cold) against the 0.4 UI limit, with both
       aggressors, DBI, the jitter and skew items of the budget and the
       threshold error. The trained strobe sits 0.274, 0.253, 0.216 and
       0.290 UI from the nearer edge (limit 0.15 UI).
   * - DR-16
     - ``training_us``
     - 32.7 us (typ), 27.7 us (slow_hot), 24.2 us (slow_cold) and
       38.7 us (fast_cold) against the 40 us stretch limit, each far-end
       request acknowledged after 150 word cycles.
   * - DR-17
     - ``drift_ps_per_10mv``, ``drift_ps_per_c``, ``retrain_supply_mv``,
       ``retrain_temp_c``, ``margin_after_step_ui``
     - At typ, slow_hot, slow_cold and fast_cold the trained strobe
       drifts by -62, -79, -80 and -43 ps per 10 mV of the compute die's
       supply and by 2.4, 2.0, 2.0 and 2.0 ps per C. The retraining steps
       are 5 mV and 20 C, 5 mV and 20 C, 0 mV and 10 C, and 10 mV and
       25 C, which leave 0.180, 0.159, 0.192 and 0.180 UI. The strobe
       path's supply sensitivity leaves no useful supply step (none at
       slow_cold), so retraining must rest on the periodic margin check.
   * - DR-15
     - ``settle_ns`` of the tables
     - The pad-side divider settles to 1 mV in 49.8 ns (typ), 55.6 ns
       (slow_hot), 60.9 ns (slow_cold) and 34.5 ns (fast_cold) after
       calibration is entered. At both slow corners this is longer than
       eight words (53.3 ns), so the wait before votes count must include
       the pipeline latency or grow.
   * - Fault
     - ``eye_width_ui``
     - With the driver's pull-up at a tenth of its width, planted in a
       copy, the eye width falls to 0.274 UI (typ), 0.042 UI (slow_hot),
       0.135 UI (slow_cold) and 0.399 UI (fast_cold) in the sign-off run
       of commit c3b088e, so ``pda_eye_width`` fails at every corner.

7 Crossed corners
=================

Each block's shortest bench was run once at the crossings that the
specification's supply and temperature ranges allow beyond the four
sign-off corners (slow and cold is one of those already). The runs use
the configuration ``benches/crossed.toml`` of kind models with only
these corners and the block benches, run by ``make crossed`` as
``signoff sim benches/crossed.toml BENCH --corner NAME``; it is not part
of CI. The figures below come from the runs on the design of this
release (followers tripled, strobe path resized). The corners are these.

.. list-table:: Crossed corners
   :header-rows: 1
   :widths: 20 16 12 12 40

   * - Corner
     - Transistors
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

The table gives each result against the limit of the row that holds the
bench in sign-off, with the user CPU time of the run (schematic, four to
six runs at once on the 8-core machine).

.. list-table:: Results at the crossed corners (schematic)
   :header-rows: 1
   :widths: 16 28 28 28

   * - Bench
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - ``channel``
     - -2.0233 dB, met (1.3 s)
     - -2.0233 dB, met (1.3 s)
     - -1.9796 dB, met (1.2 s)
   * - ``divider_step``
     - 0.85 %, met (59 s)
     - 0.46 %, met (51 s)
     - 0.29 %, met (46 s)
   * - ``sampler``
     - 1.81 mV trimmed, 0.11 mV untrimmed, met (25 s)
     - 0.22 mV trimmed, 1.57 mV untrimmed, met (18 s)
     - 0.18 mV trimmed, 0.08 mV untrimmed, met (22 s)
   * - ``sampler_trim``
     - largest step 4.65 mV, missed; range +118.8 mV and -122.4 mV,
       0 reversals (257 s)
     - largest step 4.15 mV, missed; range +113.8 mV and -113.7 mV,
       0 reversals (229 s)
     - largest step 3.03 mV, range +83.4 mV and -84.0 mV, 0 reversals,
       met (281 s)
   * - ``skew``
     - 5.98 ps (data 2.46 ps, strobe 3.52 ps), met (77 s)
     - 13.61 ps (data 5.23 ps, strobe 8.38 ps), met (81 s)
     - 6.24 ps (data 4.69 ps, strobe 1.55 ps), met (68 s)
   * - ``tx``
     - 0 errors in 128 bits, 27.2 ohm, met (204 s)
     - 0 errors in 128 bits, 34.6 ohm, met (208 s)
     - 0 errors in 128 bits, 17.9 ohm, met (169 s)
   * - ``driver_rout``
     - 27.2 ohm, pull-down worse, met (2.0 s)
     - 34.6 ohm, pull-up worse, met (1.6 s)
     - 17.9 ohm, pull-down worse, met (1.9 s)
   * - ``deser_start``
     - 0 mismatched bits in 16 words, met (56 s)
     - 0 mismatched bits in 16 words, met (51 s)
     - 0 mismatched bits in 16 words, met (46 s)
   * - ``frontend``
     - 0 errors in 68 bits, 621 mV opening, met (316 s)
     - 0 errors in 68 bits, 597 mV opening, met (280 s)
     - 0 errors in 68 bits, 829 mV opening, met (501 s)
   * - ``delay``
     - not run
     - not run
     - not run

The skew misses of the first crossed run (23.9 ps at slow_bcs and
21.4 ps at fast_wcs, with the release-1 followers) are gone, and the
sampler now runs to the end at fast_wcs. The trim step misses DR-10's
4 mV at the two hot crossings, where the trim's range is also largest
(about 120 mV against the 60 mV needed). Scaling the trim cannot meet
both ends: the step must shrink by 14 % for fast_hot_low, and the range
at slow_cold (68.5 mV) allows only 12 %. A trim that tracks the
corner, or a finer magnitude, is needed, and the case is listed in the
open items (``crossed_trim_step``).

The trim-transfer bench was then rebuilt on the real splitter (R3-3,
Section 9) and run at two crossings with the capture cell still
schematic (commit f37d051). The largest step is 4.65 mV at fast_hot_low
(sampler F, ranges +116.8 and −119.2 mV) and 4.525 mV at slow_bcs
(sampler R, ranges +112.4 and −112.5 mV), with 0 reversals. At
fast_hot_low the front end's gain from pad to sampler input is 1.17
against 1.35 at typ, and the trim's own step at the sampler grows by 12
to 18 % from code 1 to code 31, with 4 to 8 % compression at the top
codes. At slow_bcs the miss is one code's threshold read about 0.6 mV
high, and the smoother half reads 4.04 mV. A sixth magnitude bit at half
the unit would about halve the systematic step and keep the range. It
is not designed yet. fast_wcs and the extracted cell were not run at
the crossings. The delay bench was not run at
these corners, because each run costs about 15 CPU minutes; the
fast_cold and slow_hot runs bound its range and steps.

8 Lane on the trained codes
===========================

The lane bench runs the model bench's training steps at the corner
(block simulations, model, lane tables and the logic's harness), then the
transistor lane with the swap, strobe, reference and trim codes that the
logic gave for byte 0, and compares the model's eye at the RX pad with the
transistors' for the same bit pattern. The table gives its figures from
the sign-off run of commit c3b088e, schematic with estimated wire loads,
128 bits compared at each corner.

.. list-table:: Lane on the logic's codes
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Strobe code, reference code, trims of DQ1
     - 60, 16, 0, 0
     - 34, 16, 0, 0
     - 17, 14, 0, 0
     - 77, 17, 0, 0
   * - PRBS7 errors in 128 bits
     - 0
     - 0
     - 0
     - 0
   * - Eye height at the RX pad (model)
     - 947.8 mV (962.6)
     - 873.8 mV (889.6)
     - 890.9 mV (909.5)
     - 1020.4 mV (1028.9)
   * - Eye width at the RX pad (model)
     - 729.2 ps (761.7)
     - 716.1 ps (761.7)
     - 716.1 ps (761.7)
     - 748.7 ps (755.2)
   * - Sampler R's clock against the eye centre at its input (DR-1)
     - −18.8 ps
     - −33.8 ps
     - −58.2 ps
     - −2.0 ps
   * - Energy per data bit
     - 3.48 pJ
     - 2.80 pJ
     - 2.60 pJ
     - 4.27 pJ

With the model's strobe timed from the strobe drivers' inputs (Hardix
design failures, Sections 10.12 to 10.16) the sampler clock moved from
35 ps to 111 ps early to 2 ps to 58 ps early. The miss was then split
into its parts from copies of the lane deck with internal nodes saved
(Hardix design failures, Section 10.18). At slow_cold 44.5 ps of the
58.2 ps come from the model's eye, built from step responses that the
front end gives differently from data, and 21.7 ps from the logic, which
takes the window centre in code on a line whose step grows with code.
The transistor eye's opening centre lies within 4 ps of its
mean-crossing centre at every corner, so the miss is not a matter of
how the centre is defined. Less the miss, the model's strobe margin at
slow_cold would be 0.146 UI, under the 0.15 UI of strobe_edge_margin. A
model fitted to a PRBS7 block run removed the model's part at slow_cold
but doubled its CPU and is not adopted, and the logic's centring is not
mended. The lane's 20 ps step limit also puts its sampler clocks about
10 ps late against a 10 ps limit. DR-1 stays open
(``dr1_model_code_offset``).

The skew bench's 30-seed run at typ in the same sign-off run gave a
median of 24.1 ps and a worst of 52.5 ps, with 18 of 30 seeds over the
20 ps limit. The strobe skew makes up most of it (up to 46 ps in one
seed, against 13 ps of data skew at most). Three designs of the strobe
path are recorded in Hardix design failures, Section 11.6. The per-byte
skew trim that DR-7 named as the fallback is not built, and the row
stays open.

9 Review of release 2
=====================

Release 2 was reviewed by rerunning CI on a clean clone and reading the
leaf netlists, composites, bench decks, model, logic and records. The
table gives each finding with its fix and the run that covers it. The
figures come from the sign-off run of commit c01cff8 (``.ci/run`` on a
clean clone, stopped after its lane, sampler, skew, model, delay and
block benches had run), with the capture cell extracted wherever a
bench holds it, unless the row names another run. The later commits
were checked by the ``signoff sim`` runs that the rows name.

.. list-table:: Findings of the review of release 2
   :header-rows: 1
   :widths: 6 24 8 24 22 16

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R3-1
     - Every corner and seed. The skew bench made vref with a kit divider
       that the nine reference dividers pulled to 0.39 V at typ and
       0.36 V at slow_hot, below the ladder's lowest tap, so falling data
       edges reached the followers 193 ps to 295 ps from where the bench
       placed them.
     - serious
     - vref comes from vref_ladder at the code that the logic trains at
       the corner (16, 16, 14 and 17, written to
       ``benches/ref_codes.spice`` from the committed lane tables by
       ``scripts/ref_codes.tcl`` under ``make tables``), loaded by the
       byte's nine reference dividers, its code lines driven through
       source inverters. The deck stops on an edge more than an eighth
       of a period from the centre of its half.
     - Skew bench at every corner and its 30 seeds, ``tests/ref_codes.test``
       and the skew deck's known-answer tests.
     - Fixed. vref is 603.1 mV (typ), 572.4 mV (slow_hot), 562.1 mV
       (slow_cold) and 639.9 mV (fast_cold).
   * - R3-2
     - typ. The data part was the worst single-edge R-minus-F
       difference (4.7 ps of the 8.2 ps figure), which is the
       evaluating StrongARM loading its own follower and costs no phase
       margin.
     - serious
     - The data part is the difference of the two halves' eye centres,
       each the mean of its four crossings (``data_centre_ps``); the
       single-edge figure is printed as ``data_edge_ps``; ``combined_ps``
       adds the eye-centre part to the worse strobe skew of codes 0 and
       127.
     - Same runs. Hardix design failures Section 11.6 is redone on the
       eye-centre figures.
     - Fixed. On the extracted cell the eye-centre part is 0.02, 0.02,
       0.03 and 0.01 ps at the four corners, against single edges of
       2.4 ps to 3.2 ps, and combined_ps is 5.98, 11.18, 7.93 and
       6.32 ps. Over the 30 seeds combined_ps has a median of 16.4 ps
       and a worst of 45.7 ps, 14 over 20 ps, with an eye-centre part of
       0.71 ps at most (``half_skew_mismatch`` open). A strobe trim set
       exactly at each code would leave about 1.2 ps (schematic 30-seed
       run of commit 995367d), not 19.1 ps.
   * - R3-3
     - Every corner. The trim-transfer bench drove each follower from an
       ideal source through 4.4 kOhm, with no second follower and no
       wire load, against a 4 mV step limit.
     - serious
     - Two capture cells, one for each trim sign, each driven from its
       pad through the real input amplifier and both followers, both
       samplers with their latches clocked through the trunk root and
       their own stubs, the ladder at the corner's trained code with
       nine dividers on vref (Section 5). The capture cell is the
       extracted layout.
     - ``sampler_trim`` by ``make trim`` at every corner, its known-answer tests,
       and the crossed corners (Section 7). The front-end bench's DC
       sweep across the bank boundaries at typ (row
       ``frontend_trim_reversals``) catches the trim fault.
     - Fixed in the bench, rows open outside CI. On the extracted cell
       (``signoff sim`` of commit 2b4ca94) the largest step is 3.91 mV (typ), 4.52 mV (slow_hot), 3.47 mV (slow_cold), 3.91 mV (fast_cold),
       the ranges +93.9 and −93.6 mV (typ), +95.5 and −95.3 mV (slow_hot), +68.4 and −67.5 mV (slow_cold), +94.7 and −95.0 mV (fast_cold), with no reversal; slow_hot misses 4 mV (``trim_step`` open), at 30 to 48 minutes
       a corner, too long for CI (Hardix design failures, Section 14.3). On the schematic
       capture cell the bench gave 3.44 mV, +91.9 and −91.9 mV at typ
       (commit f37d051). The crossed corners still miss 4 mV
       (``crossed_trim_step``).
   * - R3-4
     - slow_cold. The agreement rows compare the pad eye, where the
       model can hardly miss, and neither the model nor the lane held
       the time a StrongARM takes to decide after its clock.
     - serious
     - Bench ``decision`` steps a pad edge through the front end
       against each sampler's clock by bisection, at every corner
       (stretch row ``decision_delay``). The lane bench runs the same
       deck, compares the model's eye with the transistors' at both
       sampler inputs (project rows ``model_sampler_height`` and
       ``model_sampler_width``, at most 20 %), and holds
       ``strobe_margin_lane`` at 0.15 UI from the decision.
     - Lane and decision benches at every corner; tests of the new
       measures in ``tests/lane.test``, ``tests/test_model.py`` and the
       decision deck's known-answer tests.
     - Measured, open. On the extracted cell the worst decision delay is
       161.3 ps (typ), 210.9 ps (slow_hot), 210.3 ps (slow_cold) and
       126.4 ps (fast_cold), against 118.7 ps, 152.7 ps, 151.2 ps and
       94.7 ps on the schematic, and strobe_margin_lane is 0.088, 0.022,
       0.012 and 0.145 UI. The sampler-input rows hold within 20 % at
       typ, slow_hot and fast_cold (height 0.4 % to 2.5 %, width 1.3 % to
       10.6 %) and miss at slow_cold (29.2 % and 40.4 %). The slow_cold
       figures come from ``signoff sim`` of commit 9c98d9d, whose decision
       deck allows for the pad's bit history (Hardix design failures
       Section 13.8). The model's centre is mended in release 5
       (``dr1_model_code_offset``, Sections 10.18 and 13.8). With the
       ladder at the trained code in place of code 16 (``signoff sim`` of
       the decision bench on commit 2b4ca94) the worst is 161.26 ps at
       typ (code 16, as before) and 211.77 ps at slow_cold (code 13).
   * - R3-5
     - Records that the project's own figures contradicted: DR-9 and
       R2-1 quoting a deleted bench, DR-13 with release 1's energy,
       tx and frontend rows naming release 1, no row on DR-8's 50 ohm,
       three runs of record, a DBI count of four switching wires where
       five can switch, the last byte's budget printed, a slow_hot step
       of 48.2 ps with its cause unsettled, and a lane target silent for
       20 minutes.
     - moderate
     - DR-9 and R2-1 quote the delay bench. DR-13 gives the strobe
       path's energy by block. The tx and frontend rows give their true
       reason. Bench ``driver_rout`` holds the driver at 50 ohm or less
       at every corner. The model counts the DBI wire among the five
       that may switch and prints the worst byte's budget items. The
       delay bench switches each unit a quarter period clear of the
       node it loads. Each open item is one short reason with its
       details in the failure notes. ``make lane`` shows the bench's
       log as it runs. One sign-off run is named in the README, the open
       items and this section.
     - ``driver_rout`` and ``delay`` at every corner, model tests of the
       DBI count and the worst byte, ``make lane LANE_BENCH=logic``.
     - Fixed. The driver reads 25.4, 34.6, 29.4 and 17.9 ohm. The slow_hot
       step was the bench switching units on a stage's inner nodes
       190 ps late (Hardix design failures Section 9.14), and the delay
       bench now reads steps of 24.2 ps to 37.1 ps there. The DBI count
       and the worst byte move no model figure.
   * - R3-6
     - The crossed-corner runs were made and recorded, and the trim step
       missed DR-10's 4 mV at two crossings, but the question was never
       answered.
     - moderate
     - Answered with the crossed-corner runs of Section 7: the trim
       step fails DR-10 at fast_hot_low (4.65 mV) and slow_bcs
       (4.525 mV) on the real splitter, every other block bench holds
       its row at the crossings.
     - ``make crossed`` (Section 7).
     - Answered; the trim step stays open (``crossed_trim_step``).

The capture cell itself is checked by ``signoff run signoff/capture.toml``
in the same sign-off run: zero DRC errors in the kit's KLayout deck,
346 devices and 31 ports matched by LVS, 751.2 fF of wiring in the
capacitance-only extraction, 9480 µm². Its one row, the skew bench's
combined_ps on the extracted cell, cannot be judged there, because the
tool judges a row of kind analog only when every block of its bench is
drawn, and the skew bench feeds the cell from the undrawn strobe path,
pads and input amplifier. It stands open with a ``tool:`` reason, and
``half_skew`` in the lane's configuration holds the same figure on the
extracted cell at every corner (5.98 ps to 11.18 ps). The planted uneven
stub (``tests/faults/uneven_stub.patch``, a Metal1 meander on sampler
F's stub) still matches by LVS and raises combined_ps from 5.98 ps to
20.52 ps at typ, from 11.18 ps to 32.37 ps at slow_hot and from 7.93 ps
to 26.97 ps at slow_cold, so it is caught at three corners. At
fast_cold it reads 16.55 ps, under the limit (``signoff sim`` of the
skew bench on patched copies of commits a5ea067 and 32b4fff). The lane
carries the extracted cell at every corner with 0 errors in 128 bits.

The datasheet's pin table showed that the logic put out the strobe code
only in binary, while the plan has the logic decode it into the delay
line's 127 thermometer wires. A registered decoder per byte
(``hardix_strobe_decoder``) now gives ``strobe_units``, so a one-unit
code step changes one wire on one word-clock edge. Its Icarus test walks
every code up and down and checks the reset value and the clock edge
(639 checks, ``make -C rtl test``), the reset test counts the new
outputs among those that must be known after reset, and the lane bench
drives the same wires from the trained code.

10 Runs of the C library
========================

The C library's test (``make c-test``, commit 2b4ca94) gave 41 cases and
no failure. The table gives the cases that cover review items.

.. list-table:: C library cases
   :header-rows: 1
   :widths: 12 34 54

   * - Item
     - Case
     - Result
   * - R2-2
     - ``corner_TABLE``, ``corner_TABLE_quiet``
     - At all twelve lane tables the library's run ends with the flags,
       phase, strobe, ladder, swap and rotation codes of the sequencer
       alone and three requests served. Without vote noise every trim
       code is equal, and with it at most three of 36 lie one step away
       (``c_library_trim_match`` open).
   * - DR-17
     - ``margin_and_retrain``, ``retrain_steps``
     - The margin check passes after training and fails after a drift of
       three codes, as on the sequencer alone. Retraining follows, and a
       step beyond the model's retrains at once.
   * - R2-2
     - failing cases, ``access_failures``
     - Each flag returns its own code. A failed access at twelve counts
       leaves the slice in reset and the next training succeeds.
