==================
Hardix slice model
==================

1 Description
=============

The model predicts the eye of the 16-bit slice at a bit error ratio of
1e-12 from block simulations made at the same corner. It is written in
Python with numpy and SciPy and lives in ``model/``. The model bench
(``benches/model.tcl``) simulates the blocks on transistors at one corner,
builds the model from them, writes the corner's lane tables (nominal and
with the dies' supplies split), trains the logic on each table with the
logic's harness and prints the figures of Section 5. The lane bench
sources the same script and calls ``model::run -training``, which writes
only the nominal table and trains the logic on it. It leaves out the
split step responses and tables, the drift and data runs, the split eye
widths and the drift figures. The model also predicts the eye at the RX
pad for the lane's own bit pattern.

Every number the model uses comes from a simulation of the project's
blocks at the corner, from the budget of Section 4, which restates the
budget of the architecture (Section 9), or from the stated mismatch of
the samplers and wires that the transistor lane does not hold
(Section 3.5). No figure is typed in.

2 Block simulations
===================

All decks include the corner's header and netlist from signoff, so every
block is a transistor schematic with its estimated wire loads. The step
responses are launched as the serializer launches data. Each driver is
fed by a selector that passes the supply or ground and is switched at its
select inputs through the clock buffers of ``benches/sources.spice``.
The strobe transmitter's own selectors launch the strobe in the same way.
The other decks take their clocks and data through the bench inverters
and clock buffers of that file, and their codes and DC inputs straight
from sources. The table lists the simulations made at each corner.

.. list-table:: Block simulations of one corner
   :header-rows: 1
   :widths: 14 40 46

   * - Deck
     - Circuit
     - Measured
   * - ``steps``
     - Victim and both aggressors, each a selector and a driver with its
       pads and ESD, through the interposer into the far pads, the
       aggressors' input stages and the victim's splitter loaded by both
       StrongARMs in precharge.
     - Rising and falling step responses at the RX pad and at both sampler
       inputs, the victim for 10 ns and each aggressor for 3.5 ns, and the
       victim's delay from the driver input to its pad crossing of the
       reference.
   * - ``steps_up``, ``steps_down``
     - The victim of ``steps`` with the memory die 60 mV above the corner's
       supply and the compute die 60 mV below, and the reverse.
     - The victim's step responses with the dies' supplies 120 mV apart.
   * - ``strobe``
     - Strobe transmitter, strobe channel and pads, strobe path with the
       delay line at codes 0, 32, 64 and 127 in turn, byte toggle,
       ``byte_load`` (its reference from a kit-resistor divider) and the
       victim's two stub buffers, each output loaded with 22 fF.
     - At each code, the delay from the strobe pad to sampler R's clock
       (rising pad crossing to the rising edge of ``ck_r``) and to
       sampler F's clock (falling pad crossing to the rising edge of
       ``ckb_f``), and the time from the strobe drivers' inputs to the pad.
   * - ``drift_supply``, ``drift_temp``
     - As ``strobe`` at byte 0's trained code only, with the compute die
       5 % above and then 5 % below the corner's supply in one run, and
       at the corner's supply 40 C away from the corner's temperature
       inside the junction range.
     - Strobe delay at each supply and temperature.
   * - ``data_nominal``, ``data_up``, ``data_down``, ``data_temp``
     - Victim driver toggling every UI through a bench inverter with its
       neighbours' drivers held low, the interposer, the far pads, the
       ladder and the victim's splitter loaded by both StrongARMs in
       precharge, at the corner and at the supplies and temperature of
       the drift runs.
     - Data delay from the pad crossing of the reference to the zero
       crossing at sampler R's input. The rising and falling edges after
       3 ns are taken apart and the mean of their medians is used.
   * - ``frontend``
     - Ladder and splitter with a DC source holding the pad against the
       reference.
     - Ladder output at codes 0, 16 and 31, DC transfer from pad to sampler
       input, the common mode at balance and the output noise.
   * - ``trim``
     - One StrongARM at that common mode, clocked through a bench clock
       buffer.
     - Input at which it decides 1, by eight bisection steps within
       ±0.2 V, at trim codes 0, 31 and 63.
   * - ``divider``
     - Input stage with its pad held low, entering calibration.
     - Settling of the pad-side divider's middle node to 1 mV.

Each strobe run is one transient made of segments. The ``strobe`` run has
one segment for each code, in rising order, and ``drift_supply`` one for
each supply. The first segment starts from the operating point at its own
code and supply. At the start of each later segment the thermometer wires
that change are switched with 50 ps edges, and in ``drift_supply`` the
compute die's supply is ramped over 0.2 ns to its new value. Pad edges
are timed only from 0.5 ns after that start. The clock edges are paired
with the pad edges by count from the start of the run, and in each
segment the last pad edge whose clock edge falls inside the segment is
timed. The receiver lets the first pad edge pass unseen, so every delay
carries one whole period, the same at every code, which moves no sampling
phase.

The launch of a timed pad edge is the mean of the two strobe drivers'
input crossings before it, one rising and one falling. Its time to the
pad is averaged over the codes, because the path up to the line does not
depend on the code.

The first segment ends 0.2 ns after the second clock edge of each half
can have arrived, which is the third pad edge of its polarity (by 1.5 ns
plus 2.5 periods) plus the longest delay allowed in the segment. A later
segment holds the 0.5 ns settle time, two periods, the longest delay
allowed and 0.2 ns. Code c allows 2.6 ns plus 36 ps a unit, which leaves
room above the slowest corner's delay at code 0 and is 10 % above its
unit delay. The drift runs allow 1.3 times the delay at the trained code,
for 5 % less supply or a warmer die. The step, strobe and data runs
take at most 20 ps a step, the same limit as the lane.

The data path has its own runs, each from its own operating point, so no
supply step has to settle through the front end's slow divider. The
strobe runs carry none of the data lane, and the splitter, StrongARMs and
ladder load only the data runs. The front-end and trim decks set their
codes and inputs by altering sources between analyses, so the deck and
the kit models are loaded once.

3 Equations
===========

3.1 Pulses
----------
Time is counted from the driver's input edge of the bit sampled, and T is
one UI (833.333 ps). A rising step s\ :sub:`r` from the low level L and a
falling step s\ :sub:`f` from the high level H give two pulse responses:

.. math::

   p(t) = s_r(t) - s_r(t - T), \qquad q(t) = s_f(t - T) - s_f(t)

The victim's waveform at a sampler input is L plus the sum of p over its
1 bits, or H less the sum of q over its 0 bits.

3.2 Peak-distortion eye
-----------------------
At sampling time t the lowest level of a 1 and the highest level of a 0
over every bit pattern are taken from both pulses, with p\ :sub:`k` =
p(t + kT):

.. math::

   V_1(t) = \min\Big(L + p_0 + \sum_{k \ne 0} \min(0, p_k),\;
                     H - \sum_{k \ne 0} \max(0, q_k)\Big)

   V_0(t) = \max\Big(L + \sum_{k \ne 0} \max(0, p_k),\;
                     H - q_0 - \sum_{k \ne 0} \min(0, q_k)\Big)

Each aggressor adds its crosstalk pulse x\ :sub:`j` (from its rising or
falling step, whichever is larger at each instant). With no limit on
switching, V\ :sub:`1` falls by the sum of min(0, x\ :sub:`j,k`) over
every aggressor and UI, and V\ :sub:`0` rises by the sum of the positive
parts. Transition-limiting DBI lets at most four of a byte's eight DQ
wires change state in one UI, and the DBI wire can change in the same
UI, so up to five of the nine wires switch together. Where more
aggressors couple than that, the worst pattern is found by dynamic
programming over the aggressors' joint state, one UI at a time, with at
most five changes between UIs. The victim's own transition is not
counted against the five, which keeps the bound safe. With the
channel's two coupled neighbours the limit does not bind, so no figure
of Section 6 depends on it. Each aggressor's crosstalk is taken at the
worst of -15 ps, 0 and +15 ps of skew to the victim.

3.3 Thresholds
--------------
The sampler decides 1 when the pad, less the reference, plus its
pad-referred offset and trim transfer, is positive. The DC transfer
F(v) from pad (less the reference at ladder code 16) to sampler input
maps a pad-referred threshold onto the sampler waveform:

.. math::

   V_{th} = F\big(V_{ladder}(c) - V_{ladder}(16) - \textit{offset} - \textit{transfer}(n)\big)

The StrongARM's input threshold at trim code n, mapped back through F,
gives the pad-referred threshold theta(n). The table's offset is
-theta(0) and its transfer is theta(0) - theta(n). Codes between the
measured ones are linear in the magnitude bits, each sign on its own.
Calibration is taken to land on the code with the least residual.

3.4 Eye width and strobe margin at 1e-12
----------------------------------------
The eye is open at time t when V\ :sub:`1` lies above the threshold
raised by the threshold error and V\ :sub:`0` below it lowered by the same
error. The open interval's width, less the timing items of Section 4, is
the eye width common to all 16 bits, taken at the worse half and the
worse byte. The strobe margin is the distance from the trained sampling
time of each half to the nearer edge of that interval, each edge moved in
by half of the timing items, at the worse half and byte.

The sampling time of sampler R at strobe code c is the time of a rising
strobe edge from the strobe drivers' inputs to the pad plus the delay
from the pad to ``ck_r`` at c, taken modulo one UI about the eye. Sampler
F uses the falling edge and ``ckb_f``. Both come from the strobe run, so
the strobe and the data are timed from their drivers' inputs, with the
strobe's pad edges following its own running clock. Swap exchanges the
two clocks between the samplers. The delay at every code is the monotone
piecewise cubic (PCHIP) through codes 0, 32, 64 and 127, because the
line's delay bends most over the lower codes. The model stops if the
simulated or interpolated delay does not rise with the code.

3.5 Training windows
--------------------
A strobe code passes for a wire when the sampling times of both halves
lie inside the peak-distortion eye of that wire, at its sampler's
threshold (ladder code and trim residual) and shifted by its per-bit
skew. The jitter items are left out, because training compares a few
hundred words. The transistor victim (byte 0, DQ1) has the nominal
offsets measured at the corner and no skew. The other 35 samplers add a
seeded draw of 10 mV sigma to the nominal offset, and the other wires
carry a seeded skew uniform within ±15 ps.

3.6 Drift and retraining
------------------------
The position of the strobe against the data is the mean strobe delay of
both halves less the data delay from pad to sampler input, each from the
runs at the same supply and temperature. Its drift against supply comes
from the two halves of the supply drift run, 5 % above and below the
corner's supply. Its drift against temperature comes from the run 40 C
away, against the strobe delay at the same code interpolated as in
Section 3.4 and the data delay at the corner. The memory die's supply
stays at the corner in these runs, because it moves strobe and data
launch alike.

The room before retraining is the strobe margin less 0.15 UI. Half of it
goes to supply and half to temperature, each rounded down to whole 5 mV
and 5 C, and the margin after both steps is printed. With no room both
steps are zero and the margin is printed as it stands.

3.7 Eye at the RX pad
---------------------
For the lane comparison, the pad waveform for given victim and aggressor
bits is the sum of the measured pad step responses, one for each
transition, with the aggressors' first bits delayed by a given number of
UI. The eye height is the inner height at the best of 64 phases, as in
the lane's measurement code. For the eye width the UI is split into 128
phases, and a phase is open when every 1 lies above VDD/2 and every 0
below it there. The width is the longest circular run of open phases
times UI/128::

   python3 -m model eye --characterisation RUN/blocks/characterisation.json \
       --victim BITS --aggressor-a BITS --aggressor-b BITS --delay-a UI --delay-b UI

3.8 Eyes at the sampler inputs
------------------------------
The lane also compares the eye at each sampler input (the difference of
its follower's outputs) for the same bits. The waveform is built as at
the pad from the sampler-input step responses of the three wires, and
is folded from the victim's pad crossing plus the front end's delay to
that half. The threshold is the sampler-side threshold at the trained
reference code (Section 3.3), with no residual offset. Height and width
are measured as at the pad, with 256 phases, and the centre is the
middle phase of the widest open run, given against the centre of the pad
eye found the same way at VDD/2. The command also prints each half's own
width at 1e-12 from Section 3.4 (the open interval less the timing
budget) at the trained strobe and reference codes::

   python3 -m model sampler-eye --characterisation RUN/blocks/characterisation.json \
       --victim BITS --aggressor-a BITS --aggressor-b BITS --delay-a UI --delay-b UI \
       --vref-code N --strobe-code N --swap 0

The lane places that 1e-12 eye about the transistor eye's centre at each
sampler input and measures it from the sampler's decision, which comes
the decision bench's delay after the clock's mid-supply crossing. The
model itself still times each sampler from its clock pin.

3.9 Bathtub against strobe code
-------------------------------
The bathtub gives the error rate at every strobe code for the trained
reference code and swap. For each half, the deterministic timing items of
Section 4 (all but random jitter) come off the open interval of
Section 3.4, half from each edge, and the random jitter of data and strobe
together (7.07 ps rms) spreads the sampling time. With d\ :sub:`L` and
d\ :sub:`R` the distances from the sampling time to the reduced edges, the
rate is Q(d\ :sub:`L`/sigma) + Q(d\ :sub:`R`/sigma), at most 0.5, and the
worse half's rate is taken. A sampling time exactly on the 1e-12 edge of
Section 3.4 therefore gives Q(7.03), or 1.03e-12. The rate is an estimate
that holds only under the jitter and noise assumed in Section 4, and like
the strobe margin it times each sampler from its clock pin::

   python3 -m model bathtub --characterisation RUN/blocks/characterisation.json \
       --vref-code N --strobe-code N --swap 0 --out bathtub.txt

The table written holds each code, its strobe delay from the trained
code (the mean of both halves) and the rate. The command prints the rate
at the trained code and the run of codes at 1e-12 or better that holds
it, as codes and as delays in UI from the trained code.

4 Budget
========

The timing budget used at 1e-12 is that of the architecture (Section 9),
with the half-to-half skew at its 20 ps limit unless the measured skew is
larger. The table lists the items.

.. list-table:: Timing and threshold budget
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
   * - Half-to-half skew
     - 20 ps
     - specification's limit
   * - Per-bit skew within a byte, ±15 ps
     - 30 ps
     - architecture
   * - Sampler aperture
     - 30 ps
     - architecture
   * - Threshold error either way: 12 mV of trim residual and half a
       ladder step
     - from the eye's slope
     - specification's limit and the ladder's simulated step
   * - ISI and crosstalk at the sampler
     - from the eye
     - block simulations

5 Figures
=========

The bench prints the figures below, all from the model on schematic
block simulations. The training time counts the logic's word cycles at
150 MHz, far-end waits included. With ``-training`` the bench prints
neither the split eye widths nor the drift and retraining figures.

.. list-table:: Figures of the model bench
   :header-rows: 1
   :widths: 34 46 20

   * - Figure
     - Meaning
     - Limit
   * - ``eye_width_ui``
     - Peak-distortion eye width common to all 16 bits at 1e-12
     - at least 0.4 UI
   * - ``strobe_margin_ui``
     - Trained strobe to the nearer edge of that eye
     - at least 0.15 UI
   * - ``training_us``
     - Offset calibration and training, logic's cycles
     - at most 40 us (stretch)
   * - ``eye_width_split_up_ui``, ``eye_width_split_down_ui``
     - Eye width with the memory die 120 mV above or below the compute
       die, at the ladder code the logic chose on the split table
     - reported
   * - ``drift_ps_per_10mv``, ``drift_ps_per_c``
     - Drift of the trained strobe against the data
     - reported
   * - ``retrain_supply_mv``, ``retrain_temp_c``, ``margin_after_step_ui``
     - Retraining step and the margin left after it
     - reported

6 Results
=========

The table gives the figures of the model bench at each corner, from
``signoff sim signoff/hardix.toml model --corner CORNER --samples 0 -j 1``
as run by ``make tables``, the runs that wrote the lane tables in
``tests/cases/tables``. All are model figures on schematic block
simulations. The strobe and ladder codes are
those the logic's harness trained on the corner's tables, and the training
time counts its word cycles with each far-end request acknowledged after
150 cycles.

.. list-table:: Model figures at each corner
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``eye_width_ui`` (UI)
     - 0.5713
     - 0.5534
     - 0.4556
     - 0.6035
   * - ``strobe_margin_ui`` (UI)
     - 0.2743
     - 0.2534
     - 0.2157
     - 0.2898
   * - ``training_us`` (us)
     - 32.73
     - 27.71
     - 24.23
     - 38.66
   * - ``eye_width_split_up_ui`` (UI)
     - 0.5291
     - 0.5185
     - 0.4175
     - 0.5826
   * - ``eye_width_split_down_ui`` (UI)
     - 0.5491
     - 0.5351
     - 0.4751
     - 0.5316
   * - ``strobe_code_byte0``
     - 60
     - 34
     - 17
     - 77
   * - ``strobe_code_byte1``
     - 60
     - 34
     - 17
     - 78
   * - ``vref_code_byte0``
     - 16
     - 16
     - 14
     - 17
   * - ``vref_code_byte1``
     - 16
     - 16
     - 13
     - 17
   * - ``data_centre_code``
     - 16
     - 16
     - 13
     - 17
   * - ``strobe_range_ps`` (ps)
     - 2693.5
     - 4164.3
     - 3818.3
     - 1786.5
   * - ``trim_step_mv`` (mV)
     - 3.06
     - 3.46
     - 2.25
     - 2.98
   * - ``drift_ps_per_10mv`` (ps)
     - -61.53
     - -78.52
     - -80.12
     - -42.94
   * - ``drift_ps_per_c`` (ps/C)
     - 2.402
     - 1.984
     - 1.967
     - 1.960
   * - ``retrain_supply_mv`` (mV)
     - 5
     - 5
     - 0
     - 10
   * - ``retrain_temp_c`` (C)
     - 20
     - 20
     - 10
     - 25
   * - ``margin_after_step_ui`` (UI)
     - 0.1797
     - 0.1587
     - 0.1921
     - 0.1795

The strobe path is very sensitive to the compute die's supply. From 5 %
above to 5 % below the corner's supply, its delay from the pad to the
samplers at the trained code grows from 1.87 ns to 2.62 ns at typ, while
the data path from pad to sampler moves by 8 ps. Half of the room above
0.15 UI is therefore spent by a supply step of 5 mV to 10 mV, and at
slow_cold no whole 5 mV step is left. Retraining must rest on the periodic
margin check rather than on a stated supply step. The trim step printed
is the largest step between neighbouring codes from 0 to 31, which on the
linear transfer of Section 3.3 equals the mean step.

7 Approximations
================

The model rests on these approximations, each chosen to keep the bound
safe or the cost of the bench low.

* The peak-distortion eye is the worst over every bit pattern, not only
  PRBS7, and the front end is taken as linear around each edge when the
  pulses are summed.
* The step responses at the sampler inputs are taken with both StrongARMs
  in precharge, so their kickback while clocked is left out.
* The victim's own transitions are not counted against the five wires
  that DBI lets change in one UI.
* The swap cell is taken as exchanging the two sampler clocks exactly.
* The ladder is linear between its measured ends. For the dies apart, the
  ladder scales with the compute die's supply, the front-end transfer of
  the corner is kept, and the aggressors' crosstalk scales with the memory
  die's supply.
* The trim transfer is linear in the magnitude bits between codes 0 and
  31 of each sign, and code 32 is taken equal to code 0.
* The vote noise is the front end's output noise referred to the pad; the
  StrongARM's own noise is not included.
* The temperature drift compares the run at the moved temperature with the
  corner's delay at the same code, interpolated from codes 0, 32, 64
  and 127.
* Within the strobe run, the line is taken as settled 0.5 ns after a code
  switch or supply ramp, when the first timed pad edge may arrive.
* In the strobe runs the victim's stub outputs carry 22 fF a side in place
  of their samplers, latches and wire, and a kit-resistor divider sets the
  reference of ``byte_load``. The data path is timed in runs of its own
  with the samplers' clocks held.

8 Run time
==========

The bench reports the CPU time of each ngspice run. The block
simulations of one corner take 301 s to 316 s of CPU, of which the strobe
run with its four codes takes 129 s to 154 s. The bench with
``-training`` leaves out ``steps_up``, ``steps_down``, both drift runs and
the four data runs, which together take 119 s to 139 s. The table gives
the CPU time of each run and the wall time from the first block
simulation to the figures (``block_seconds``). All come from the runs of
Section 6, which ran the four corners at once on a machine shared with
other runs.

.. list-table:: CPU time of the model bench
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - ``steps``
     - 19.4 s
     - 18.2 s
     - 20.7 s
     - 18.6 s
   * - ``steps_up``, ``steps_down``
     - 11.5 s, 13.1 s
     - 14.3 s, 12.6 s
     - 12.9 s, 9.4 s
     - 9.5 s, 11.6 s
   * - ``strobe``
     - 141.7 s
     - 129.0 s
     - 129.8 s
     - 153.7 s
   * - ``frontend``, ``trim``, ``divider``
     - 9.8 s, 12.4 s, 1.7 s
     - 7.3 s, 12.9 s, 1.8 s
     - 9.2 s, 17.4 s, 1.9 s
     - 10.0 s, 12.0 s, 2.0 s
   * - ``drift_supply``, ``drift_temp``
     - 53.5 s, 30.4 s
     - 58.8 s, 34.1 s
     - 53.8 s, 26.9 s
     - 49.2 s, 28.0 s
   * - ``data_nominal``, ``data_up``, ``data_down``, ``data_temp``
     - 5.6 s, 7.5 s, 4.4 s, 4.6 s
     - 4.7 s, 3.8 s, 6.2 s, 4.7 s
     - 4.7 s, 4.9 s, 5.0 s, 4.5 s
     - 5.3 s, 5.4 s, 4.8 s, 5.3 s
   * - ``block_seconds`` (wall)
     - 325.4 s
     - 318.5 s
     - 311.6 s
     - 325.7 s
