======================
Hardix design failures
======================

Each note gives a failure met while the lane was designed, its cause and
its fix. Figures come from schematic simulation at the corner named.

1 Channel
=========

1.1 Coarse ladder read extra loss
---------------------------------
A first ladder with one series arm and then one shunt per section read
0.08 dB more loss at 600 MHz than a T ladder with the same R'. The error
came from the coarse sections, and fitting R' would have hidden it. Each
section now splits its series resistance around the shunt node.

1.2 Channel too costly for the lane
-----------------------------------
A model with three skin and three dielectric branches a section and the
strobe shields drawn as lines cost about 21 s of CPU per 16 ns. Two
branches of each kind, the inductance and skin branches in one half of
the section only, and shields taken as ground brought it to 6.3 s per
16 ns for both channels.

1.3 ngspice rejects pi in a parameter
-------------------------------------
ngspice-45 does not accept ``pi`` inside a ``.param`` expression. The
model defines its own two-pi constant.

2 Strobe path
=============

2.1 Supply dropped from a long instance line
--------------------------------------------
In an instance line with more than 100 nodes, ngspice replaced a node
named ``vdd`` with the parameter ``{vdd}`` and the supply was silently
disconnected (supply current zero). No node that carries a long
instance line is named like a parameter (``vdds``, ``vdd_stb``).

2.2 Operating point failed on floating unit loads
-------------------------------------------------
A switched unit capacitor whose switch is off leaves a floating node,
and the operating point did not converge. The benches and the lane set
``rshunt`` to 1 TOhm.

2.3 Balanced DC state behind the AC-coupled receiver
----------------------------------------------------
The AC-coupled strobe receiver leaves the latches and the cross-coupled
line balanced at DC, and the operating point failed. One side of each
pair is started high with ``.ic``; ``.nodeset`` did not converge.

2.4 Delay range short at fast_cold
----------------------------------
The first unit (1.6 um MIM-sized MOS load behind a 0.3 um switch) gave
458 ps of range at fast_cold. A 2.3 um unit behind a 0.5 um switch gave
1019 ps, which still left no whole eye inside the range at fast_cold
(second review, R2-1).

2.5 Strobe sliced away from its crossing
----------------------------------------
The first strobe receiver was AC-coupled into self-biased inverters,
which settle where their input's average equals their output's, so the
strobe was sliced away from its differential crossing and clk duty was
57 % at typ and 70 % at slow_cold. It was replaced by two mirror-loaded
PMOS-pair comparators with exchanged inputs whose restoring inverters
are cross-coupled, and duty is within 0.3 % of 50 % at every corner.

2.6 Narrow half-cycle lost at slow_hot
--------------------------------------
With all the range on 16 nodes, slow_hot edges at code 127 took much of
the half period and the narrow half of the clock shrank along the line
until the bench lost it at codes 126 and 127. Each stage now has two
inverters a chain, so the units spread over 32 nodes at four a node, and
the range grew to 1820 ps at fast_cold in the strobe bench of release 1,
which is no longer kept. The line as resized for matching (Section 11.6)
spans 1784 ps at fast_cold in the delay bench of the sign-off run of
commit 736eca1.

2.7 Unit switches with a memory
-------------------------------
NMOS-only unit switches stop conducting near the trip point. At
slow_hot their subthreshold tail left each unit with a memory of the
previous half-cycle, and clk duty drifted to 42 % to 46 % at code 127.
Transmission-gate switches let each unit swing rail to rail.

3 Logic
=======

3.1 Rotation search found false matches
---------------------------------------
Every rotation of PRBS7 is PRBS7 at some latency, so a latency search of
24 words found a second matching rotation 15 words after the true one.
The testbench holds the latency search to 8 words.

3.2 Mux loop passed the latch check
-----------------------------------
An incomplete ``always_comb`` was built by ``read_slang`` as a mux loop,
not a latch cell, so a check on the cell statistics alone passed it. The
synthesis check now runs ``check -assert`` and fails on a logic loop.

3.3 Unknown test misread by Icarus
----------------------------------
Icarus 13 reported every output as unknown when ``$isunknown`` stood
inside an ``if``. The testbench uses a reduction XOR compared with
``1'bx``.

3.4 Reset never reached the flip-flops
--------------------------------------
A reset initialised high at declaration gave no edge, and with clk300
stopped the flip-flops stayed unknown. The testbench starts with reset
low and asserts it inside each run.

4 Lane bench
============

4.1 Lane operating point failed
-------------------------------
The bench first started ngspice from the project root, where no
``.spiceinit`` loads the compact models, and the operating point came out
as NaN at every node. It now runs ngspice in its own run folder. The
operating point still failed until the lane deck took the ``rshunt``
option and the ``.ic`` lines of 2.2 and 2.3.

4.2 Strobe phase wrapped at slow corners
----------------------------------------
The bench read the strobe line's delay at codes 0, 64 and 127 and
unwrapped the clock phase between them, which holds only while each
step stays under one clock period (two UI). Once the line was sized for
two UI at fast_cold it spans about 4 ns at slow_cold and slow_hot, the
unwrapping lost whole periods, and the chosen code missed the eye centre
by 144 ps (slow_hot) and 409 ps (slow_cold), although both runs still
returned every bit. The bench now probes codes 0, 32, 64, 96 and 127.

4.3 Lane too slow to simulate
-----------------------------
The first lane deck cost 89 s of CPU for 3 ns at a 2 ps step, over ten
times the planned one CPU second a bit. Limiting the internal step to
20 ps, with a 5 ps output grid for the measurements, brought it to 25 s,
and driving the neighbours at their drivers instead of through their
own serializers brought it to 17 s. The neighbours' streams are timed
from the victim's pad edges, so they still switch with the victim.

5 Transmitter and 1:4 tree
==========================

5.1 Lost bits at slow_hot
-------------------------
With the TX toggle on the rising edge of clk600, the transmitter lost 9
of 128 bits at slow_hot, all on d2 or d3. The toggle and the 300 MHz
selector took about 680 ps, so the streams reached the 600 MHz retimers
only about 150 ps before capture. The toggle now runs on clk600b, which
gives the streams almost a full period of setup, and the selector's
clocked inverters were widened (clock to output at slow_hot from 255 ps
to 110 ps).

5.2 False pass in the toggle start bench
----------------------------------------
In an ngspice ``let`` line, ``>`` is an output redirection, so a
comparison wrote files and left every sample at zero, and the bench
reported no mismatch without comparing anything. Comparisons in the
control language use ``gt`` and ``lt``.

5.3 Corner check at the wrong supply
------------------------------------
A typ deck rerun at another corner by swapping only its model header
kept the trailing ``.param vdd=1.2`` and ran at 1.2 V. Corner runs go
through ``signoff sim`` with ``--corner``.

6 Receiver front end
====================

6.1 Reference ladder pulled down by nine dividers
-------------------------------------------------
Nine reference dividers draw about 67 uA, which pulls a plain
transmission-gate tap down by hundreds of millivolts. The ladder output
is buffered (NMOS-input stage, PMOS pass device, 1 pF Miller capacitor,
2 pF decoupling), and vref stays within 1.1 mV of its tap at every
corner with nine dividers on it.

6.2 Switch resistance at mid-rail, slow_cold
--------------------------------------------
Minimum-length transmission gates measured 7.5 kOhm at VDD/2 at
slow_cold. At L=0.5 um the reverse short-channel effect lowers the
threshold and the resistance falls about five times for the same W/L,
so the input_amp switches and the ladder tree use 0.5 um.

6.3 Wide single-finger PMOS
---------------------------
A 40 um to 160 um single-finger PMOS modelled with a threshold of 0.67 V
against 0.37 V for 8 um. The ladder's pass device is 8 um with m=5.

6.4 Tail headroom at slow_cold
------------------------------
An 8 um input pair left 0.13 V across the tail at slow_cold. A 12 um
pair leaves 0.15 V and raises the slow_cold gain.

6.5 Divider compensation
------------------------
The real load at the pad-side middle node is 25 fF. The top capacitor
was set to the lower capacitor plus that load by simulation, and the top
resistor is about 1 kOhm shorter to absorb the calibration switch.

6.6 Trim offset and a non-monotonic top bit
-------------------------------------------
NAND-driven trim nodes gave a 5 mV systematic offset, and trim bit 4 was
not monotonic because its driver was too weak. Inverter drivers scaled
by 2^k fixed both.

6.7 Current trim lost behind the followers
------------------------------------------
A current-segment trim gave +-92 mV at the sampler alone but only
+-6 mV with the followers in front of it, so the capacitor trim was
kept. The cause was not confirmed.

6.8 Trim range saturated at 43 mV
---------------------------------
The pad-referred trim range stopped at +-43 mV, short of the
specification's +-60 mV. A short-channel MOS unit carries an off
capacitance that grows with its width as fast as the switched part, and
every off unit of both banks loaded both integration nodes (about 30 fF
each), so wider units did not widen the range. The units are now
0.3 um by 0.32 um, and each side has an add bank (off at code 0) and a
remove bank (on at code 0), so a code of magnitude m moves m units from
one node to the other. The range is +-67.7 mV or more at typ, slow_cold
and fast_cold, with steps of 3.52 mV or less (bench frontend).

6.9 Compressed first trim steps
-------------------------------
A one-sided long-channel bank gave first steps of 6 mV to 8 mV at the
sampler, because the offset grows with the log of the capacitance ratio.
Moving each unit from one node to the other makes the steps linear.

6.10 Precharge left a memory of the last decision
-------------------------------------------------
The always-on half of the trim bank (about 40 fF a side) was not fully
recharged by 1 um precharge devices, which left a 6 mV imbalance that
depended on the previous decision at slow_hot. The precharge devices are
1.5 um (0.5 mV).

6.11 Trim step over 4 mV at the hot crossed corners
---------------------------------------------------
In the crossed-corner runs of the sampler_trim bench (Hardix design
review, Section 7) the largest pad-referred trim step is 4.65 mV at
fast_hot_low and 4.15 mV at slow_bcs, against the 4 mV of DR-10. At
fast_hot_low the steps grow from 3.65 mV at code 1 to 4.65 mV at code 28
(range 122 mV), because the input amplifier compresses, and a linear
trim of the same range would step 3.95 mV there. Scaling the trim down
cannot meet both ends, because the range at slow_cold (68.5 mV) allows
only 12 % less. A finer trim, or one matched to the compression, is
needed. No design has been tried yet.

7 Measurement code
==================

7.1 Slow table reader
---------------------
Checking a waveform table line by line took 3 s for 300,000 rows. The
table is now checked in one pass, and the line-by-line search runs only
to name the line behind an error.

7.2 Bisection from an offset
----------------------------
``lsearch -bisect -start N`` returns wrong indices when the value lies
before N, so the library bisects the whole list.

8 Slice logic
=============

8.1 Two variable indices rejected by Icarus
-------------------------------------------
Icarus 13 refuses a select with two variable indices into a packed array
(``word[b][lane]`` inside a loop), so the first reset test did not
elaborate although Verilator and Yosys took the same code. Such selects
are now made in generate loops with constant indices, or through a flat
vector with one variable index.

8.2 Rotation missed behind a late far end
-----------------------------------------
With a far end that switched its pattern 60 words after its acknowledge,
word alignment tried rotations 0 to 2 on PRBS7 before the frames arrived
and ended with ``alignment_failed``. The rotation search now goes round
the eight rotations twice, and eye training waits until each byte shows a
moving wire for 16 words.

8.3 Arrival check stalled by one wire
-------------------------------------
The first arrival check before eye training waited for 16 words in which
every wire was moving. A stuck wire never moves, so the stuck-lane case
ended in ``timeout`` instead of ``no_eye``. One moving wire a byte is
enough to show that the far end has switched, and a dead wire is left for
eye training to find.

8.4 Vref search stopped on a flat top
-------------------------------------
The window width comes in whole strobe codes and stays flat over several
ladder codes near its top. A survey that walked across the ladder only
while the window widened stopped on a flat run and chose ladder code 22
against a data centre of 26 at slow_hot with the supplies apart. The
survey now walks out from the middle on both sides until the window is
2 codes narrower than the widest, and the fine search is centred on the
middle of the widest survey codes.

8.5 Margin result lost with a failed realignment
------------------------------------------------
The margin check set its result only after realigning, so a drift large
enough to spoil the realignment ended the run failed with no margin
result. The result is now set once both probes are judged.

8.6 Lane model errors of the bench
----------------------------------
Two errors were in the bench's lane model, not in the logic. A stuck wire
was applied in calibration too, although calibration disconnects the pad,
so the stuck lane was flagged ``out_of_trim_range``. The bit a sampler
returns was shifted by the number of that wire's own windows below the
code, so a window clipped to code 0 on one wire only moved that wire by a
bit and alignment failed. Every wire of a byte now takes its shift from
the gaps between wire 0's windows.

8.7 Coarse steps jumped the crossing
------------------------------------
On the model's typ tables the eyes are about 33 strobe codes wide and the
crossings between them 4 to 6 codes. With the supplies apart, coarse
steps of eight codes passed at code 32 and again at 40, so the sweep saw
one run from code 0 to 104, cut at the low end, and ended in ``no_eye``.
Steps of four codes then failed on a copy of the typ table with its codes
scaled by 0.68, as the longer steps of the slow corners would give: a
crossing of three codes lay between two probes, two eyes were taken as
one window, and the re-centred code fell in the crossing. The coarse step
is now two codes, which finds any crossing of two codes or more, and each
edge then takes one more probe.

8.8 Bisection wrapped at the top of the line
--------------------------------------------
The midpoint of two strobe codes was summed in seven bits, so a high
bracket of 64 and 72 gave code 4, and eye training walked between the two
ends of the line until its time-out. Midpoints are summed in eight bits,
and the bench has a whole window at codes 70 to 118.

8.9 Vref search blind where the window opens past code 0
--------------------------------------------------------
After the tables were regenerated with the corrected strobe timing, the
window found by eye training at slow_cold lay low in the line (1:23 at
the middle ladder code) and opened down to code 0 at the ladder codes
nearest the data centre. The fine edge search passed at code 0 and ended
without an edge, so those codes were taken as closed. The trainer chose
ladder code 15 against a data centre of 13 with the supplies split down,
and 12 against 2 with the ladder axis moved by 60 mV. On the first such
cut the search now moves to the next window at the middle code and
surveys again, so every width belongs to one window. After a move, the
window of eye training is searched once more at the chosen code and is
kept when it is whole there, because it has the least delay. Each search
starts from the edges at a nearby ladder code, because windows also move
along the line with the ladder code, and the chosen code is rounded to
the nearest. The logic-bench case vref_cut_window covers a cut on either
side.

9 Sampler, skew and delay benches
=================================

9.1 Stops of one transient halted the next
------------------------------------------
The sampler bench pauses its transients at chosen times to read a
decision and move the pad. ngspice keeps ``stop`` conditions after an
analysis ends, so the stops of the calibration run also halted the
data-mode run, each decision was read at the wrong moment and the first
searches ended 2 mV off. The bench clears them with ``delete all`` before
the second transient.

9.2 Decision read before the latch had taken it
-----------------------------------------------
Near its threshold the StrongARM took 450 ps from its clock edge to a
settled SR latch at typ (2 mV at the pad). Read 0.2 ns or 0.45 ns after
the edge, the latch still held the previous decision. Every decision is
now read about 1 ns after its edge, after the other half's edge.

9.3 Reference lifted on leaving calibration
-------------------------------------------
Leaving calibration takes the pad-side divider's current off the
ladder, and vref rose by 11 mV and took about 20 ns to return at typ.
Thresholds read during that time were 2 mV off, because the two
dividers do not track a moving reference alike. The bench starts data
mode from its own operating point. In the byte, nine lanes leave
calibration together on one ladder. The vref_exit bench now runs that
case, and vref is back within 1 mV after at most 62 ns (slow_hot),
well before the first counted eye vote.

9.4 Pad moved between the two halves' edges
-------------------------------------------
Moving the pad half a period before each half's edge, to search both
halves in one run, reads about 7 % of the difference between the two
levels as offset (a code-0 threshold of -1.33 mV against 0.04 mV when
the other half sat 20 mV away). The residual searches keep both halves
near zero, where this is small; it is a bound on the untrimmed figure.

9.5 Vectors that did not start at zero
--------------------------------------
``vector(2)`` in ngspice holds 0 and 1, so per-half state started with
the second half already bracketed and flagged. State vectors are now
made as ``0 * vector(n)``.

9.6 Loose tolerances in the delay line
--------------------------------------
With the truncation tolerance at 15, reltol at 2e-3 and a 50 ps step
limit, the delay at code 0 came out 123 ps late and single steps up to
13 ps off against a run with a 2 ps step. With the default tolerances and
a 20 ps step limit the steps agree within 1.5 ps and the delays sit
21 ps late. The skew bench read the strobe skew 6 ps off with the loose
settings, and all strobe benches use the defaults.

9.7 Trim thresholds that depend on the path to them
---------------------------------------------------
Steps in the trim fixture alternated between about 2.4 mV and 3.5 mV,
with single steps of 5.5 mV to 5.7 mV at sign 1, while the whole front
end read 3.3 mV to 3.9 mV at the same codes. There were two causes. The
sampler's threshold depends on its last decision: ramped slowly through
code 62 at typ, the whole front end turned to 1 at 91.4 mV at the pad and
back to 0 at 88.9 mV, because the follower outputs still carried 1.3 mV
to 1.6 mV of the last kickback 1 ns after the edge. A bisection therefore
ends anywhere inside that band. The fixture also held one follower input
at the common mode, which lifted the StrongARM's input common mode by up
to 70 mV, grew the steps toward the top of sign 1 and gave ranges of
+105.4 mV and -83.2 mV.

The fixture now drives both follower inputs with the amplifier's output
pair from a DC sweep, through resistors of the amplifier's load value.
At every code the bench brackets the thresholds after a 0 and after a 1
and takes the middle of the band. The largest step is 3.40 mV at typ,
3.65 mV at slow_hot, 2.53 mV at slow_cold and 3.40 mV at fast_cold, and
the band is 1.25 mV to 2.75 mV wide. The attempts, in order, were these.

* Both-sided feed with the two-threshold search on the old clocking
  gave 3.45 mV at typ.
* One clock phase with decisions read 0.6 ns after the edge gave 3.40 mV
  at typ, but 124 decisions at slow_cold had not reached the latch.
* Reading after clk falls gave 4.28 mV at slow_hot, from one code whose
  band came out at 4 mV.
* A band check that searches such a code again gave 3.65 mV at slow_hot.

9.8 Decisions read while clk was high
-------------------------------------
Read 0.6 ns after the edge, 124 of the slow_cold decisions had not yet
reached the SR latch. The trim and sampler benches now read just after
clk falls. The trim bench skips a latch still between logic levels,
together with the next decision, and prints the count.

9.9 Second decision after a trim change
---------------------------------------
The sampler bench counted every second calibration decision, because a
trim change seemed to arrive one edge late at slow_cold. With the code
set just after clk falls, 0.77 ns ahead of the next edge, leaving out
the first decision after each change moved the slow_cold thresholds by
0.125 mV typically and 0.5 mV at most, so both benches now use every
decision. The earlier late arrival matches decisions read before the
latch had taken them (9.2 and 9.8).

9.10 Time-step limit of the delay sweep
---------------------------------------
With a 40 ps step limit instead of 20 ps, a slow_hot sweep of codes 105
to 116 placed every delay 8 ps to 12 ps later and moved single steps by
up to 3 ps, for 21 % fewer time points. Truncation-error control already
holds the mean step near 17 ps at slow_hot, so the limit stays at 20 ps.
Strobe sources given as behavioural sources, which set no breakpoints,
cut the typ sweep from 833 s to 736 s of CPU in a side-by-side run of the
bench's own typ deck with and without them, but moved single steps by
up to 2.3 ps, which the slow_hot step figure (49.7 ps against 50 ps)
cannot carry, so the pulse sources stay.

9.11 Stored vectors in the strobe benches
-----------------------------------------
ngspice keeps every node voltage and device current unless a save list
is given. The delay bench passed 500 MB in its first 25 ns and now keeps
the 43 nets that its measures read. The CPU time did not change
measurably.

9.12 Decision transients of the front-end trim bisection
--------------------------------------------------------
The front-end bench parsed the whole deck again for each of its 120
decisions (``alterparam`` and ``reset``, about 3 s each) and ran each
decision at a 5 ps step. Pad level and trim code are now set with
``alter``. A 20 ps step gives the same decisions at codes 0, 1, 15 and 16
of both signs and puts the thresholds of codes 30 and 31 of both signs
one bisection step (0.29 mV) further from zero. A 100 ps step moved the
code-0 threshold from 1.32 mV to 7.76 mV. Every operating point after the
first fell back to gmin stepping, so plain Newton is skipped and gmin
falls two decades a step (246 to 99 iterations). The bench went from
18.7 to 6.1 CPU minutes.

9.13 Largest delay step at slow_hot depends on the sweep's history
------------------------------------------------------------------
At slow_hot the clkb delay falls about 15 ps against the clk delay when
unit 97 switches on during the sweep, and recovers when unit 113 does.
Both units sit on stage 1, unit 97 on its inner nodes and unit 113 on its
outputs. This gives the smallest step (22.2 ps at code 97) and the
largest (49.7 ps at code 113), against 33 ps to 37 ps everywhere else. A
sweep that started with units 1 to 104 on read a largest step of 40.8 ps,
with delays from code 113 on within 2 ps of the full sweep. Typ shows no
such shift. With the line resized for matching (Section 11.6) the same
shift remains: in the sign-off run of commit c3b088e clkb's delay at
slow_hot falls from 8.2 ps above clk's at code 90 to 5.4 ps below at code
100 and returns to 8.8 ps above at code 120, giving the smallest step
(20.1 ps at code 97) and the largest (48.2 ps at code 113). Section 9.14
gives the cause.

9.14 Unit switched too close to its node's next transition
-----------------------------------------------------------
Each unit's capacitor floats while its switch is off, at the voltage that
the operating point left it. At slow_hot that is 0.47 V on the mp side
and 1.14 V on the mn side. Switching the unit on shares that charge with
the node, and the stage then restores the node. The delay bench switched
each unit a quarter period after the last crossing at its stage's
outputs, but the units of codes 1 to 16, 33 to 48, 65 to 80 and 97 to
112 load the stage's inner nodes (mp and mn), which cross about 190 ps
ahead of the outputs at codes near 100. Unit 97 was switched 248 ps
before its node's next transition, with mn at 0 V meeting a capacitor at
1.14 V, and the clkb edge that followed left stage 1 in 321 ps instead
of 335 ps (302 ps at code 96). The bench times the first two edges after
each switch, and from code 97 to code 112 the first was always the clkb
edge, so every clkb delay of those codes read about 14 ps early. The
step into code 97 came out 14 ps short and the step into code 113, whose
clkb edge was settled again, 14 ps long. The table gives the runs at
slow_hot, all on the schematic.

.. list-table:: clkb steps at slow_hot around codes 97 and 113
   :header-rows: 1

   * - Run
     - Step into 97
     - Step into 113
     - clkb delay at 97, 112
   * - Delay bench, all codes in one transient (commit 23d2f7a)
     - 20.1 ps
     - 48.2 ps
     - 6847.1, 7378.8 ps
   * - The bench's sweep started at code 89 from its operating point
     - 20.0 ps
     - 48.9 ps
     - 6847.2, 7378.4 ps
   * - Codes 96, 97, 112 and 113 held, each from its own operating point
     - 33.7 ps
     - 36.6 ps
     - 6860.8, 7390.9 ps
   * - Sweep from code 89, each unit switched a quarter period from its
       own node's transitions
     - 33.0 ps
     - 38.1 ps
     - 6860.2, 7389.1 ps

The sweep started at code 89 repeats the full sweep within 0.5 ps at
every code from 90 on, so the length of the history does not matter, only
the instant of each switch against its node's transitions. The held codes
read clk delays within 1 ps of the sweep's and steps of 34.0 ps and
36.5 ps on clk. The rshunt option is not the cause: the floating
voltages are 0.471 V and 1.140 V at 1 TOhm and 0.472 V and 1.140 V at
100 TOhm (0.368 V and 1.118 V at 10 GOhm). The upward order leaves every
unit off until its code, so each unit meets its node with the operating
point's charge, and which rail the node sits on at the switch depends on
where the schedule falls. No run with more time between switches was
made, because the error lies between a switch and the first edge after
it, which that time does not change.

The bench now switches each unit a quarter period clear of the
transitions of the node it loads, inner or output, and saves the 32
inner nodes. In its slow_hot run at commit b2a038d the steps are 24.2 ps
(code 16) to 37.1 ps (code 114), against 20.1 ps to 48.2 ps before, the
range 4163 ps and the duty 49.4 %, and clkb lies 6.6 ps to 9.1 ps behind
clk at every code. The run took 16.9 CPU minutes, as before. At
slow_cold the largest step fell from 40.7 ps in the sign-off run of
commit c3b088e to 34.8 ps (16.1 CPU minutes), and fast_cold reads
4.4 ps to 17.8 ps against 4.6 ps to 17.3 ps (20.3 CPU minutes, with no
earlier run on this machine to compare). Typ reads 15.0 ps to 24.5 ps
as before (17.8 CPU minutes). At fast_cold both worst steps
lie among codes 1 to 3. The steps of codes 1 to 15 scatter between
4.4 ps and 17.8 ps on both clocks, and those from code 16 on lie between
10.7 ps and 16.2 ps. The first codes are switched while the strobe front
end may still be settling (Section 11.7), but the scatter has not been
explained. A quarter
period does not settle every unit completely: in the sweep from code 89
with this timing, clkb read 1.8 ps early at code 112 against the held
code, and the step into 113 38.1 ps against 36.6 ps.

The code changes one unit at a time in the product too, while the strobe
runs, and the first edge after a switch can meet a unit that is still
sharing its charge. At unit 97 that edge's delay lay between those of
codes 96 and 97, so it split the step rather than adding to it. The
bench's steps are now those of settled codes within about 2 ps, and
settled codes are what the training votes on. The stand-in of the deck
tests has no inner nodes of its own, so the tests do not see this timing
(Section 12.7).

9.15 Strobe path energy booked at its first figure
---------------------------------------------------
The energy budget and the review's DR-13 book 0.7 pJ/bit for the strobe
path, from the first release (0.57 pJ/bit in its lane), but the line,
swap and receiver were later enlarged for matching (Section 11.6). The
lane bench reads its strobe supply apart (``energy_stb_pj``, over the
compared bits), but that supply also carries the strobe transmitter and
the reference ladder, the lane's own stubs sit on its receiver supply,
and no block is split out. Probe runs of the delay bench's circuit with
one supply a block, each held at the logic's trained code from its own
operating point for 12 periods, give the figures below. Each is the
supply charge of the last four periods over the 16 data bits that a
strobe period carries, in pJ/bit, on the schematic. Periods 5 to 8
read within 0.0005 pJ/bit of them.

.. list-table:: Strobe path energy per data bit at the trained codes
   :header-rows: 1

   * - Block
     - typ, code 60
     - slow_hot, code 34
     - slow_cold, code 17
     - fast_cold, code 77
   * - input stage and receiver
     - 0.106
     - 0.086
     - 0.083
     - 0.134
   * - swap
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - delay line
     - 0.938
     - 0.688
     - 0.549
     - 1.145
   * - trunk root and toggle
     - 0.078
     - 0.068
     - 0.068
     - 0.090
   * - 18 stubs of the byte
     - 0.294
     - 0.261
     - 0.250
     - 0.337
   * - strobe path
     - 1.416
     - 1.103
     - 0.949
     - 1.705
   * - lane total (sign-off run of commit 736eca1)
     - 3.48
     - 2.80
     - 2.60
     - 4.27
   * - strobe drivers
     - 0.218
     - 0.192
     - 0.192
     - 0.245
   * - reference ladder
     - 0.019
     - 0.015
     - 0.013
     - 0.025

The strobe path takes 36 % to 41 % of the lane's energy, and the line
alone 58 % to 67 % of the path. The swap's own supply feeds only its
select inverter, and the charge through its pass gates is the
receiver's. The delay
bench now prints the strobe block and the stubs at codes 0 and 127
(``strobe_energy_code0_pj_per_bit`` and
``strobe_energy_code127_pj_per_bit``), with the stubs counted nine times
from the lane's two. At typ the probes read 0.988 pJ/bit at code 0 and
1.904 pJ/bit at code 127, and code 60 lies within 0.005 pJ/bit of the
straight line between them, so a trained code's share follows from the
bench's two figures. The table gives the bench's runs at commit
b2a038d, in pJ/bit, with the trained code's share taken from the
straight line and the probe's figure beside it.

.. list-table:: Strobe path energy from the delay bench
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 127
     - Trained code, line
     - Trained code, probe
   * - typ
     - 0.990
     - 1.904
     - 1.422 (60)
     - 1.416
   * - slow_hot
     - 0.870
     - 1.758
     - 1.107 (34)
     - 1.103
   * - slow_cold
     - 0.837
     - 1.710
     - 0.953 (17)
     - 0.949
   * - fast_cold
     - 1.138
     - 2.077
     - 1.707 (77)
     - 1.705

10 Model bench
==============

10.1 Strobe runs in one simulator session lost the strobe
---------------------------------------------------------
The first model bench ran every strobe code in one ngspice session,
changing the code with ``alterparam`` and ``reset``. After the reset the
start-up conditions of the receiver and the line were no longer applied,
the line settled in its balanced state and no clock edge reached the
samplers in any run. Each code and supply now has its own deck.

10.2 Code jumps settle over several periods
-------------------------------------------
A single transient that stepped the code from 16 to 64 and then to 127
gave delays that still rose from one edge to the next: 1921 ps, then
2380 ps, against 2387 ps from a run started at code 64. Jumps of many
units settle slowly, so every code starts from its own operating point.

10.3 First strobe edge unseen
-----------------------------
The receiver lets the first pad edge after start-up pass without a clock
edge, so the first clock edge belongs to the second pad edge and the
settled one to the third. Runs sized for the second pad edge ended with
one edge of ``ckb_f`` at 5 % below the supply at typ. Clock edges are now
paired with pad edges by count and each run lasts a period longer. The
pairing adds one period to every delay alike and moves no phase.

10.4 Sampler threshold read from the wrong output
-------------------------------------------------
The StrongARM pulls ``outp`` low for a 1, so its SR latch sets when
``outp`` falls. A bisection that read a 1 from ``outp`` above ``outn``
put every threshold at the end of its bracket. The decision is now
``outn`` less ``outp``, 0.6 ns into evaluation.

10.5 Sampler bisection through the splitter too slow
----------------------------------------------------
Bisecting the pad level through the whole front end cost about 5 s a
step, most of it in the operating point of the bistable latches, and
365 s for the trim codes. The front end is linear in DC, so it is now
taken from a DC sweep, and the bisection drives one StrongARM alone at
the splitter's common mode (29 s).

10.6 Operating point of the strobe decks
----------------------------------------
The plain Newton step never converges on the strobe path's many bistable
cells and always falls back to gmin stepping. Skipping it
(``noopiter``) takes the operating point from 18 s to 11 s.

10.7 Step windows one sample apart
----------------------------------
Rising and falling step responses resampled over a window computed in
floating point came out one sample apart, and their pulses could not be
compared. Each window now has a fixed number of samples.

10.8 Driver at half width barely moves the eye
----------------------------------------------
The planned fault, the driver's output stage at half its width, took the
peak-distortion eye width at typ only from 0.584 UI to 0.577 UI, with the
step responses rerun on the faulty driver, because the 3 mm wire's
resistance dominates the edge. A pull-down with a quarter of its fingers
gave 0.454 UI. The fault is a pull-up that has lost a digit of its width
(8 um for 80 um), which gives 0.286 UI at typ in the whole bench.

10.9 Strobe decks carried the whole receiver
--------------------------------------------
Each strobe and drift deck held the victim's splitter, both StrongARMs,
a capture cell, a victim lane with two aggressor front ends and the
ladder, and cost 90 s to 165 s of CPU, about 12 CPU minutes a corner
in all. The strobe delay needs only the strobe path and its loads, so
these decks now hold the strobe path, ``byte_load`` and the victim's two
stub buffers with 22 fF a side, and the data delay has its own small
decks (4 s to 9 s each). At slow_hot and code 127 a strobe run fell from
about 165 s to 41 s at the same 20 ps step limit. The delays at typ moved
from 2762 ps, 4048 ps and 5479 ps (codes 0, 64 and 127) to 2783 ps,
4062 ps and 5490 ps. At slow_hot and code 127 the loads moved the delay
by 4 ps and the 30 ps step limit by 6 ps more.

10.10 Run at code 0 nearly too short at slow_hot
------------------------------------------------
The earlier run lengths allowed 2.2 ns of delay at code 0 plus three
periods and 0.5 ns. At slow_hot the delay at code 0 is 2.22 ns, and the
second edge of ``ckb_f`` arrived 28 ps before the end of the run. Code 0
now allows 2.6 ns, and the other codes are sized from its measured
delay.

10.11 Data delay from an odd number of edges
--------------------------------------------
The rising and falling data edges reach the sampler input about 15 ps
apart (155 ps and 141 ps at slow_hot). A median over the last three
edges of a run took the falling delay alone and read 141.6 ps against
147.5 ps for both. The medians of rising and falling edges are now taken
apart and averaged.

10.12 Strobe clock placed from a lone step
------------------------------------------
The model placed each sampler clock at the strobe pad crossing of a lone
step, plus the delay from the pad to the clock. Under the running strobe
the pad pair crosses earlier than after a long rest (458 ps against
474 ps from the drivers' inputs at typ), so the trained code sat early.
The strobe run now saves the drivers' inputs, and each clock is placed
from their mean crossing, where the data's step responses start.

10.13 Strobe runs at a 30 ps step limit
---------------------------------------
At a 30 ps limit the sampler clock at code 54 (typ) came 15 ps later than
at 20 ps, which is the lane's limit. The strobe runs now use 20 ps.

10.14 Parabola through three strobe codes
-----------------------------------------
The delay on the parabola through codes 0, 64 and 127 was up to 31 ps off
the delay bench at slow_hot (25 ps at code 27), because the line's delay
bends most over the lower codes. The model now runs codes 0, 32, 64 and
127 and takes a monotone piecewise cubic through them, which is within
3 ps of the delay bench at the trained codes.

10.15 Bench inverters at the drivers
------------------------------------
The bench inverters gave the drivers faster edges than the serializer's
output selector, and the lane's falling data edges reached the pad 13 ps
later after the driver input (typ). The steps now come from a selector
switched at its select input.

10.16 Codes stepped in one run
------------------------------
All strobe codes now run in one transient, with each thermometer wire
switched by its own source and no reset (10.1 and 10.2 no longer apply).
An edge entering 1.0 ns after a switch from code 0 to 64 was still 110 ps
short at typ, so the timed clock edge comes from a pad edge at least a
period plus 0.5 ns after the switch. At codes 32, 64 and 127 the delays
agree with the delay bench within 2 ps. The extra code and the 20 ps step
cost what the single run saved, so the model bench still takes about
6 CPU minutes a corner.

10.17 Bisection runs reloaded the deck
--------------------------------------
``alterparam`` with ``reset`` reloaded the deck and the kit libraries for
every bisection step. Altering the sources gives the same thresholds and
took the trim deck from 24 s to 11 s and the front-end deck from 13 s to
7 s.

10.18 Parts of the strobe miss
------------------------------
The lane of the sign-off run of commit c3b088e put sampler R's clock
58.2 ps before the transistor eye centre at slow_cold and 18.8 ps at
typ. Copies of that run's lane deck with the internal nodes saved
(about 210 CPU seconds each), its delay bench and the model's block runs
split the miss into the parts below, in ps, for sampler R.

.. list-table:: Parts of the strobe miss, sign-off run of commit c3b088e
   :header-rows: 1

   * - Part
     - slow_cold
     - typ
   * - Logic: the window centre taken in code on a line whose step grows with code
     - -21.7
     - -4.0
   * - Common window of nine wires against the model's eye centre
     - +0.9
     - -4.6
   * - Model's delay curve at the window edges and the strobe path
     - -4.0
     - -1.2
   * - Data launch, serializer against the strobe drivers
     - -7.9
     - -6.0
   * - Data path, lane faster than the model's steps
     - +19.0
     - +17.7
   * - Model's eye centre against its own mean-crossing centre
     - -44.5
     - -20.6
   * - Sum, the lane's miss
     - -58.2
     - -18.8

The largest part is the model's eye shape. The front end does not
answer a step from rest the way it answers data: at slow_cold its rising
step creeps over its last quarter for about 1.5 ns while its falling
step overshoots by 9 %, so pulses taken as differences of steps end a
lone 1 with an inverted slow rise, and the model's eye closed 81 ps
before the transistor eye's right edge. The monotone cubic through codes
0, 32, 64 and 127 also put code 17 15.1 ps late at slow_cold.

A model that fits the victim's pulse (a level and 13 cursors at each
phase) to a PRBS7 block run through the serializer's last stage, moves
the sampling time by the measured data launch and adds code 16 to the
strobe run took the model's part of the miss from 35.2 ps to 0.3 ps at
slow_cold, 16.1 to 9.5 ps at slow_hot, 9.7 to 7.9 ps at typ and +8.8 to
-1.4 ps at fast_cold, in one schematic lane run at each corner with
0 errors. The lane's misses then read -30.9 ps (slow_cold), -33.9 ps
(slow_hot), -27.8 ps (typ) and -16.1 ps (fast_cold), because what
remains is the logic's centring: the integer division of the window
sum (up to 15.7 ps) and the centre taken in code rather than in delay
(up to 21.5 ps). Its pattern runs doubled the model bench's CPU (about
370 s to 710 s of ngspice at slow_cold) and moved the trained reference
code by up to 7 codes, so it is not adopted yet. A second version makes
one pattern run of 80 bits (62 s to 88 s of CPU), takes the dies-apart
victims from step deltas, centres the reference on the widest codes and
rounds the window centre up in the sequencer. In one lane run a corner
(0 errors) it put sampler R's clock 2.6 ps (slow_hot) and 1.8 ps
(fast_cold) early, and still 31.2 ps (slow_cold) and 27.8 ps (typ),
where the centre taken in code remains, but on its remade tables the
logic bench fails 3 of its reference cases (a trained code 2 codes from
a flat-topped eye's centre, and a 60 mV shift that leaves the ladder at
slow_cold), so it is not adopted either.

In that sign-off run the clock sat 18.8 ps (typ), 33.8 ps (slow_hot),
58.2 ps (slow_cold) and 2.0 ps (fast_cold) early. At slow_cold the miss
leaves 0.146 UI of the model's 0.216 UI strobe margin, under the 0.15 UI
of strobe_edge_margin.

10.19 Supply step left for retraining
-------------------------------------
In the model bench of the sign-off run of commit c3b088e the trained
strobe drifts by 43 ps to 80 ps for 10 mV of the compute die's supply
(-62, -79, -80 and -43 ps at typ, slow_hot, slow_cold and fast_cold),
while the data path moves little. Half of the room above 0.15 UI then
allows a supply step of 5 mV, 5 mV, 0 mV and 10 mV, so retraining cannot
rest on a stated supply step and rests on the periodic margin check.

11 Lane on the trained codes
============================

11.1 One instance for eight input stages scaled every input stage
-----------------------------------------------------------------
``byte_load`` first carried the other eight lanes' reference-side input
stages as one ``input_amp`` instance with ``m=8``. ngspice passed the
multiplier into the kit resistor subcircuits inside it and scaled the
loads of every ``input_amp`` in the deck, so the strobe's input stage
swung 70 mV instead of 627 mV and the strobe path never started. The
eight input stages are separate instances again. The sixteen stub
buffers keep one ``clock_buffer`` instance with ``m=16``, because that
block holds MOS devices alone: against sixteen instances it gave the
same trunk and stub delays (257.5 ps and 392.4 ps) and the same supply
current to the last digit in a separate check deck.

11.2 Aggressors timed from probe runs
-------------------------------------
In release 1 the aggressors' serial streams entered at their drivers and
were timed from five transistor runs that also searched the strobe code.
With the code now taken from the logic, those runs would have cost 30 CPU
minutes a corner for the aggressor timing alone. Each aggressor now enters
at its own 600 MHz selector, the last stage of its serializer, with
half-rate streams that change in the middle of the opposite clock phase,
so its edges leave on the victim's clk600 edges with no timing run.

11.3 Run ended before the last compared bit
-------------------------------------------
With the tail after the compared bits cut from 24 UI to 8, the phase
search at the RX pad sampled past the end of the waveform and the bench
stopped with an error. The run now ends a fixed six UI after the last
compared bit, counted from the end of the receiver's reset.

11.4 Lane cost
--------------
One lane run of 150 UI cost 13.4 CPU minutes at typ and 17 to 20 at the
other corners: 9675 time points, 3.9 Newton iterations each and 27 ms an
iteration, most of it in the device models. Every corner of a voltage
source's pwl or pulse is a breakpoint, after which ngspice restarts at a
tenth of the 20 ps step limit, so half of the time points were shorter
than the limit. The stimulus is now given by behavioural sources, which
set no breakpoints, reltol is 2e-3, and only the measured vectors are
saved and written at the simulator's own points. On the same circuit and
codes the run takes 6961 time points instead of 9675 and 24 % less CPU
time at typ (20 % at slow_hot), and no figure moves by more than 2.6 mV,
6.5 ps or 2 ps.

The step limit stays at 20 ps. Against a 10 ps limit the sampler clocks
arrive 10 ps late at 20 ps, 27 ps late at 30 ps and 46 ps late at 40 ps,
while the pad crossings move by 1 ps to 5 ps. Time steps set by
truncation error alone (trtol 1 or 2) rejected a third of their steps and
cost more, Gear integration at 30 ps moved the clocks by 52 ps, and KLU
saved 19 s of factor and solve time per 30 ns but took 65 s longer for
the operating point. An earlier end to the receiver's reset (7.3 ns) put
bits from before the first data into the first compared word, so the
span is unchanged. The transient stays at about 10 CPU minutes at typ.

In the sign-off run of commit 736eca1, with eight runs sharing the
machine, one lane run took 18 to 20 minutes a corner, of which its
150 UI transient took 15.0 to 16.7 CPU minutes and the model's training
steps 3.1 to 3.6.

11.5 Half-to-half skew from the samplers' load on the followers
---------------------------------------------------------------
The skew bench read 21.1 ps at typ and 36.1 ps at slow_hot against the
20 ps limit, almost all of it data skew between the two follower
outputs. A data edge finds one sampler evaluating and the other in
precharge, and the evaluating StrongARM loads its follower more, so that
follower's output crosses 12 ps to 29 ps later. The followers and their
current sources were made three times wider at the same current density
(18 um source followers in three fingers, 12 source units), which keeps
the output common mode and cuts the output resistance by three. The
bench then read 14.3 ps at slow_hot and 13.0 ps at slow_cold; twice the
width gave 19.3 ps at slow_hot, too close to the limit.

11.6 Strobe skew under mismatch
-------------------------------
The 30-seed run with the tripled followers read a median of 29.2 ps and
a worst of 72.2 ps. Each strobe edge was followed
from the pads to the sampler pins in four seeds, with clkb's crossing
measured against clk's less half a period at every block, in schematic
runs of the skew bench's circuit on the design before the resize (the
probe decks are not kept in the project). The table gives each block's
share at code 127 in those seeds.

.. list-table:: Strobe skew added by each block at code 127 (ps)
   :header-rows: 1

   * - Block
     - Seed 1
     - Seed 2
     - Seed 3
     - Seed 4
     - Nominal
   * - Strobe drivers and pads
     - -3.95
     - -5.89
     - 1.72
     - -0.11
     - -0.68
   * - input_amp
     - -4.75
     - 13.21
     - -1.84
     - 2.98
     - -0.77
   * - strobe_receiver
     - -11.00
     - -12.42
     - 1.77
     - 2.84
     - -0.13
   * - swap
     - 0.71
     - 0.22
     - -0.32
     - -1.19
     - 0.23
   * - Delay line
     - 17.80
     - -15.31
     - 14.13
     - 63.05
     - -0.44
   * - Root buffer
     - -0.45
     - -2.47
     - 0.60
     - -4.77
     - 0.15
   * - Stubs
     - 2.19
     - -1.42
     - 4.62
     - -0.01
     - 0.54

The delay line dominates. In the kit's model every device draws one
2 nm length error whatever its width, which moves a 0.13 um PMOS by
2.1 %, so widening alone does not remove that term. Three designs were
tried.

* Inverters at 0.26 um took the line alone from 26 ps to 9 ps rms over
  four seeds, but at slow_hot and code 127 their gate load left edges
  unfinished. The line then amplified a 10 ps duty-cycle error at its
  input to 47 ps, the nominal skew at slow_hot reached 25.1 ps and the
  largest step 61 ps, so it was dropped.
* Receiver mirrors of 4 um by 1 um alone raised the receiver's skew
  from 9.8 ps to 11.4 ps rms over 12 seeds, so they were dropped.
* The line four times wider at 0.13 um (15 ps rms alone, with unit
  capacitors of 4.2 um to keep 1783 ps of range at fast_cold), the swap
  four times wider, and the receiver's pair, mirrors, tail and restoring
  inverters enlarged (7.3 ps rms). The 30-seed run read a median of
  24.1 ps and a worst of 52.5 ps, with 18 of 30 seeds over 20 ps
  (single-edge data part median 6.3 ps, strobe part median 17.9 ps).

The third design is kept, because it lowers the skew and meets every
other row, at about twice the strobe path's energy. The row stays open.
What remains is the line's PMOS length spread, the strobe input_amp and
the strobe drivers (up to 13 ps and 6 ps in single seeds), so the
per-byte skew trim that DR-7 names is needed.

The cross-coupled inverters of every line stage were then resized in
paired schematic runs of the sign-off run's own skew decks, on its eight
worst seeds (4, 7, 12, 13, 19, 23, 27 and 30) and at typ. At twice
their width (6.4 um and 3.2 um) the combined skew of those seeds rose
by 0.6 ps to 5.0 ps, and at half their width it fell by 1.5 ps to
4.0 ps, to between 37.9 ps and 50.7 ps, with typ at 8.5 ps. The chains'
mismatch is not averaged out by the coupling but comes with the loaded
nodes' own delay, so neither width was kept.

How far such a trim would go was first worked out from the 30-seed
figures of the sign-off run of commit c3b088e, with the worse single
data edge of each seed as the data part (up to 13.2 ps). Three bits of
12 ps set exactly then left a worst of 19.1 ps, which suggested that the
data part kept the row open. It does not. A single edge's R-minus-F
difference is mostly the evaluating StrongARM loading its own follower,
which moves both eyes alike against their own clocks, and that run
sliced at a divider below the ladder (Section 11.9). The skew bench now
takes the data part as the difference of the two halves' eye centres.
In the 30-seed schematic run of commit 995367d at typ it is 0.19 ps in
the median and 1.18 ps at worst, while the worst single edge of each
seed reaches 16.2 ps (median 8.0 ps).

The table gives what a per-byte trim, set to its nearest step at code 0
and again at code 127, would leave of the row in that run. It is worked from
the run's strobe skew at both codes and its eye-centre data part, and
no trim was simulated.

.. list-table:: Half-to-half skew left by a strobe trim, 30 seeds at typ (ps)
   :header-rows: 1

   * - Trim
     - Median
     - Worst
     - Seeds over 20 ps
   * - None (the bench's figure)
     - 15.6
     - 45.5
     - 11
   * - Exact
     - 0.19
     - 1.18
     - 0
   * - Three bits of 12 ps (up to 36 ps either way)
     - 4.7
     - 9.5
     - 0
   * - Four bits of 7 ps (up to 49 ps either way)
     - 2.9
     - 3.8
     - 0
   * - Sign and five bits of 3.3 ps (up to 102 ps either way)
     - 1.5
     - 2.3
     - 0

An exact strobe trim would therefore leave 1.2 ps at worst, not
19.1 ps. The data part under mismatch is per lane but small, and the
row rests on the strobe part and on how well the trim is trained. A
trim set from the R and F window centres carries their rounding, about
half a code step each (10 ps to 17 ps), which this arithmetic leaves
out.

11.7 Strobe front end still settling at the third clock edge
------------------------------------------------------------
The divider of the strobe input_amp settles for about 25 ns after
start-up, and the third clk edge read 4.4 ps less strobe skew than the
settled value at typ. The skew bench now releases both strobe pads from
mid-supply at time zero, which leaves about 1.2 ps, and runs one
transient that starts at code 127 and drops to code 0 after its measures
(2.1 to 1.1 CPU minutes a run).

11.8 CI cost against its target
-------------------------------
The sign-off run of commit c3b088e took 334 CPU minutes against a target
of about 150. A profile of the delay bench's typ deck over its first
20 ns (1267 time points, 5180 Newton iterations) put 90 % of the CPU in
loading the device models, about 12 ms an iteration for its 1350
transistors, and 7 % in factoring and solving. KLU cut the factor and
solve time by half and the run by 7 %. A 40 ps step limit saved 7 % of
the time points and moved the clock edges 14 ps later, and a 10 ps limit
cost 69 % more points and moved them 18 ps earlier, so truncation error
control, not the limit, sets most steps. The MIM capacitors' 55 mOhm
series resistors do not matter: plain capacitors gave the same points
and edges within 0.2 ps.

The cost therefore follows the transistor count. The delay line holds
1024 of the lane's 2600 transistors, 1024 of the skew bench's 1670 and
of the delay bench's 1350, and most of the model's strobe runs. Even a
line that cost nothing would leave about 160 CPU minutes in the rest of
the sign-off run. A line of 48 transistors a stage instead of 64 (a
differential unit capacitor behind one transmission gate, or MOS
capacitors returned through the unit's inverter) would save about 35.
NMOS-only switches, which would halve the line, were dropped before for
their memory at slow_hot (Section 2.7). The target is out of reach with
this delay line and the kit's PSP models, and ci_cpu_budget stays open.

Later sign-off runs took 309 CPU minutes of user time in CI (commit
736eca1, 50.1 minutes on 8 cores) and 269 (commit 1293a84, 43.9
minutes on a quieter machine). With eight runs sharing the machine in
the run of commit 736eca1, each lane run took 18 to 20 minutes, each
delay run 15.5 to 17.4, the model's eight runs (four for its fault) 5.9
to 6.2, the skew bench's 34 runs 1.3 to 1.6, the sampler bench's 34 runs
0.4 to 0.7 and the trim bench's eight runs 2.0 to 2.7. On a 2-core
machine such a run cannot finish inside two hours. The cuts tried are
in Sections 9.10 to 9.12, 10.16, 11.4 and 11.7.

11.9 Skew bench sliced below the ladder
---------------------------------------
The skew bench made vref with a divider of two kit resistors, which the
capture cell's and byte_load's nine reference dividers pulled to about
0.39 V, below the ladder's lowest tap. The bench places every data edge
from the delay of one rising edge, and in schematic runs of the deck of
commit 23d2f7a the falling edges reached R's follower 193 ps
(slow_cold) to 295 ps (slow_hot) late against the rising ones. The
bench now slices at the ladder's output at the code that the logic
trains at the corner, loaded as in the byte, and stops when an edge
reaches either follower more than an eighth of a period from the centre
of its half. In the schematic runs of commit 995367d at the four
corners vref lies at 562 mV to 640 mV and the farthest crossing is
41 ps to 44 ps early. A run took 1.7 to 2.1 CPU minutes, against 1.4 to
2.0 for the old deck on the same shared machine.

12 Bench deck measures
======================

The measures inside the bench decks were given known-answer tests that
run each deck unchanged on behavioural stand-ins (tests/deck_*.test).
The runs found the following, and the decks were mended where named.

12.1 Decks that went on after a failed measure
----------------------------------------------
When the pad never stepped or the divider's middle node never moved,
the divider_step bench divided by a zero step height, kept its preset
of 0 and printed settle_error_pct = 0. The channel bench printed an
empty loss_db for an open victim, and the tx bench an empty rout_ohm
for a driver without a pull-up and a strobe skew of 1e12 ps for a
missing edge. Each now presets its measures and stops with an error on
a missing crossing, a step of under a tenth of the pad's, no transfer
to the far pad, a probe that passes no current or a missing edge.

12.2 Start-state comparison blind to a dead tree
------------------------------------------------
The deser_start bench compared the words of its two runs only with each
other, so a 1:4 tree whose outputs were stuck low gave equal words and
printed start_mismatch_bits = 0. Every output must now take both values
over the 16 PRBS7 words of each run.

12.3 Trim fallback read from the wrong plot
-------------------------------------------
For a probe beyond the pad sweep the sampler_trim bench read
dc_pad[centre], but centre belonged to the plot of the DC sweep, so
ngspice stopped each such line with an error instead of counting the
probe. The middle index is now taken in the plot where it is used.

12.4 Front-end trim figures from clipped bisections
---------------------------------------------------
The front-end bench named offsets that reached the ends of their
bisection, and reversed steps, but still printed trim_step_mv and
trim_range_mv as numbers (0 and 0 with every decision stuck). It now
prints the data run's figures first and stops on a clipped or reversed
trim. Its compared bits also got a row (frontend_bits).

12.5 Crossing measures just after a delay
-----------------------------------------
ngspice-45 returns a crossing that lies between the first two time
points after ``td`` by extrapolating the following interval, and misses
one in the same interval as ``td``. The delay and skew benches time each
hop from the previous hop's crossing, so a hop shorter than about two
time steps, or an edge curved over those steps, would read wrong. On
transistors the hops are one stage long and the steps near edges are
short. The stand-ins keep straight 100 ps edges and hops longer than the
20 ps step limit.

12.6 Braced parameters inside behavioural sources
-------------------------------------------------
ngspice-45 pastes a braced expression into a B-source expression
without parentheses, so ``{1-share}*v(fast)`` in a stand-in was read
as ``1 - share*v(fast)`` instead of ``(1 - share)*v(fast)``. The stand-ins write parameters bare, or bracket
the braces, inside B-source expressions.

12.7 What the delay stand-in cannot see
---------------------------------------
The delay bench's stand-in lumps the code delay at the line's output
rather than on the stage that holds each unit, so a deck that timed each
code from the wrong stage would give the same figures and pass
tests/deck_delay.test. No test covers the deck's choice of stage.

12.8 Settling band crossed from one side
----------------------------------------
The vref_exit bench takes the last crossing of each edge of its 1 mV
band. A reference that settles from one side never crosses the far
edge, and that measure then fails with an ngspice error, which voids
the run. Both crossings are listed as expected failures of the bench,
and a last crossing before the exit counts as settled at once. The
bench's pads also got their plates, which left every figure unchanged.

13 Capture cell layout
======================

The capture cell is drawn in Magic by the Tcl scripts in layout/, one a
leaf and one for the top, and checked by the kit's KLayout DRC deck and
by Magic and netgen through the sign-off tool. The notes below were met
on the followers, the stub buffers and the top. Capacitances come from
the capacitance-only extraction of the cell named in each note.

13.1 Leaf read back without its devices
---------------------------------------
A second run in the same build folder loaded the cell's .mag from the
first run, whose generated device cells had not been saved, and the
GDS write stopped with an I/O error. Each drawing procedure now deletes
its cell's .mag before it loads the cell, and saves every cell it made.

13.2 NMOS placed with the PMOS offsets
--------------------------------------
The stub buffer's NMOS were first placed as if their generated box
began at the diffusion, as a PMOS box begins 0.31 um out at its well.
An NMOS box begins at the gate's end cap, 0.18 um below the diffusion,
so the gate links missed the contact pads and LVS found 10 NMOS and 18
nets against 8 and 8. The offsets are now those of a generated device
read back from its GDS.

13.3 Port label moved onto a via
--------------------------------
Magic moves a label that lies on a Via1 to the via's own type. The
follower's input pads first had their via at the pad's centre, under
the label, so the vias were moved off the pads' centres.

13.4 Leaf drawn outside the contract's box
------------------------------------------
A leaf that paints with integer coordinates meant as internal units,
in a session that reads bare numbers as microns, comes out 200 times
too large (a box of 16016 by 3556 um was met). The top now checks each
leaf's box against the contract and leaves out, by name, any leaf
outside it, so that the build fails with that name rather than with a
DRC report over the whole cell.

13.5 Mirror image of the complementary half
-------------------------------------------
The F half is the mirror image of the R half, but sampler F is clocked
by ckb_f, whose output pad mirrors that of ckb_r, not that of ck_r. A
mirror image alone would have left the two sampler stubs, and each pair
of latch stubs, 2.4 um apart (the spacing of the buffer's outputs). The
samplers' clock pins are placed on their buffers' axes, so that both
sampler stubs run 1.2 um across, and the latch line from the output
nearer the latches carries a 1.2 um jog up and down on Metal4, which
adds no via.

13.6 Third latch on the F half's stub nets
------------------------------------------
The F half's retiming flip-flop has a third latch, whose branches put
about 4.7 fF more wire on ckb_f and ck_f than on their twins ck_r and
ckb_r, with the StrongARM drawing of that time. The R half's buffer
outputs now carry open branches as long as those to the third latch,
which left ckb_f 2.8 fF above ck_r (26.46 and 23.66 fF), the difference
being the third latch's own clock wiring, and ckb_r 3.0 fF below ck_f
(extraction of commit 49dbaec).

13.7 Trim capacitors spread along the StrongARM
-----------------------------------------------
The StrongARM first placed each trim bank's capacitors above the bank's
own logic, in two rows along the whole cell, so that di_p and di_n each
ran a poly bar with a Metal1 bus across both halves, between the bank
straps and beside each other. The extraction of commit 5a0a178 put
34.5 fF of wiring on each node, 4.8 fF of it between them, where the
schematic has none. With that StrongARM in place of the schematic one,
sampler_trim at slow_cold gave about 1.3 mV a code, which takes the
range to about 40 mV against the 60 mV of the specification and the
schematic's 68.5 to 69.5 mV.

Each half now holds two short poly bars beside the core, one for each
integrating node. The largest bank's capacitors sit on one side of a
bar and the four other banks on the other, the banks are ordered from
the smallest outward, and only the static enable and inverted-select
straps run out to the bank logic. The bars are fed from their inner
ends without a Metal1 bus, because a bus couples to the straps along
the whole bar, and the silicided bar adds only about 0.4 kOhm to its
far end. The other node reaches its bar on the short channel track, as
before. This halved the wiring (16.8 fF at commit 24c4278, with the
bars 0.10 um from their capacitors), but sampler_trim at slow_cold
still gave about 1.75 mV a code against about 2.2 mV on the schematic,
so the unit capacitor's length was raised from 0.32 um to 0.44 um in
both views. The outline and the pins are unchanged.

The table gives the capacitance-only extraction of the StrongARM leaf
at each commit, in fF.

.. list-table:: Wiring on the StrongARM's nodes, extracted layout
   :header-rows: 1

   * - Net
     - 5a0a178
     - bb5000b
     - 5790918
   * - di_p, all wiring
     - 34.52
     - 17.75
     - 17.66
   * - di_n, all wiring
     - 34.45
     - 17.67
     - 17.59
   * - di_p to di_n
     - 4.83
     - 3.41
     - 3.37
   * - outp, outn
     - 1.71, 1.72
     - 1.71, 1.72
     - 1.73, 1.74
   * - inp, inn
     - 0.57, 0.57
     - 0.57, 0.57
     - 0.57, 0.57

The bench's threshold search did not finish on the extracted StrongARM.
The run of commit 5a0a178 ran out of its 350 decision cycles with
samplers 0 and 2 still at their first codes, and in the run of commit
5790918 sampler 2 found no code after code 32 in 256 cycles and sampler
0 none after code 8 in 154, so it was stopped at cycle 270. The run of
commit bb5000b was stopped at cycle 103 to free the machine. The figures
below are taken from the codes that were found, with the shifts from
codes 0 and 32 as the bench takes them, so the largest step covers only
the steps between codes found. The run of commit 5a0a178 found neither
code 0 nor code 32, so its thresholds are given instead (those codes
lay within 0.75 mV of zero in the later runs).

.. list-table:: sampler_trim at slow_cold, extracted StrongARM
   :header-rows: 1

   * - Commit
     - Codes found
     - Mean transfer
     - Range up
     - Range down
     - Largest step found
   * - 5a0a178
     - 13 of 64
     - 1.3 to 1.4 mV a code
     - 34.6 mV at code 57 (threshold)
     - 20.5 mV at code 16 (threshold)
     - 1.9 mV
   * - bb5000b
     - 35 of 64
     - 1.72 to 1.75 mV a code
     - 42.0 mV at code 56
     - 41.4 mV at code 24
     - 2.03 mV
   * - 5790918
     - 44 of 64
     - 2.20 to 2.25 mV a code
     - 69.8 mV
     - 68.3 mV
     - 2.65 mV

At slow_hot and typ the runs of commit 5790918 finished on all 64
codes. The largest step is 3.65 mV at both, against 3.65 mV (slow_hot)
and 3.40 mV (typ) on the schematic with the shorter unit. The range is
97.0 mV up and 96.5 mV down at slow_hot and 95.3 mV and 95.7 mV at
typ, with no reversal. The crossed corners, where the schematic already
stepped 4.65 mV, were not run.

The schematic StrongARM has the longer unit but not the drawn wiring,
so the model's block runs and the front-end bench see a faster sampler
with coarser trim steps than the drawn one. A trial netlist gave it the
extracted wiring as estimated wire loads (14.4 fF from each integrating
node to ground and 3.4 fF between them, 3.0 fF from each output to
ground and 2.4 fF between them). The table gives the figures with and
without them, from ``signoff sim`` runs of the front-end and model
benches on commit 32b4fff and on the trial netlist.

.. list-table:: Schematic StrongARM with and without estimated wire loads
   :header-rows: 1

   * - Figure
     - Without
     - With
   * - Front-end bench at typ, largest step across the bank boundaries
     - 4.39 mV
     - 3.22 mV
   * - Front-end bench at typ, smaller trim range
     - 116.0 mV
     - 94.3 mV
   * - Model bench, mean trim transfer at the pad (typ, slow_hot,
       slow_cold, fast_cold)
     - 3.80, 4.24, 2.86, 3.68 mV a code
     - 3.06, 3.46, 2.33, 2.98 mV a code
   * - Trained ladder code of byte 0 at slow_cold
     - 13
     - 14
   * - Lane at slow_cold on those codes, extracted capture cell
     - 0 errors in 128 bits
     - 1 error in 128 bits, 0.007 UI from sampler F's decision to the
       model's eye edge

With the loads the schematic's transfer at slow_cold lies within 6 % of
the extracted cell's, against 27 % to 30 % above it without them. The
logic, trained on that model, moves the slow_cold ladder one code up,
and the transistor lane then reads an isolated one as zero. The lane
holds no schematic StrongARM, so only its codes changed. The error shows
how thin the slow_cold sampling point is (Section 13.8): the decision
lags its clock by about 210 ps there and the logic's code, trained on a
model that times the sampler from its clock pin, sits 0.2 UI late of the
eye centre. The loads are therefore held back until the model's
sampling point is mended, and the tables and reference codes are made
on the schematic without them (``strongarm_schematic_wire_load``).

13.8 Decision delay of the drawn StrongARM
------------------------------------------
On the extracted cell the StrongARMs decide later after their clock than
on the schematic. The lane bench's decision runs of the sign-off run of
commit c01cff8 give a worst of 161.3 ps at typ, 210.9 ps at slow_hot and
126.4 ps at fast_cold, against 118.7 ps, 152.7 ps and 94.7 ps on the
schematic (decision bench of commit 53b59c2, signoff sim at each
corner). The integrating nodes di_p and di_n now carry 17.8 fF of
wiring each and trim capacitors of 0.44 um units in place of 0.32 um
(Section 13.7), and both slow their discharge. The later decision moves
every sampling instant later against the eye, which the logic's code,
trained on a model that times each sampler from its clock pin, does not
follow, so strobe_margin_lane falls to 0.088 UI at typ and 0.022 UI at
slow_hot (0.145 UI at fast_cold). The trim range at slow_cold needs the
larger units, so a smaller di load must come from the layout (shorter
bars, capacitor arrays under the core's channel) or from a trim that
does not load the integrating nodes, and the model must take the
decision delay (release 5).

At slow_cold the decision search of the same run stopped with its first
bracket inverted: the trial taken had its data crossing 3.4 ps later
than the trial refused, where the deck allowed 1 ps. The two ends' pad
edges follow different bit histories, which move the crossing at the
sampler input by a few ps. The deck now takes ends inverted by up to
5 ps as one bracket, and gives 204.3 ps to 210.3 ps at slow_cold
(signoff sim of commit 9c98d9d, extracted cell). A swapped decision
still inverts the ends by the whole search range and stops the deck.

14 Sign-off cost of the drawn cell
==================================

14.1 CI cost with the extracted capture cell
--------------------------------------------
Release 2's sign-off took 269 to 309 CPU minutes of user time, against
a target of about 150 (Section 11.8). With the capture cell extracted
in every bench that holds it, the lane's 150 UI transient took 27 to 31
CPU minutes a corner in the sign-off run of commit c01cff8, against
15.0 to 16.7 on the schematic, and the skew and sampler runs about half
again their earlier cost.

The trim-transfer bench on the real splitter (R3-3) searches both
samplers of two capture cells at every code. It took 21 to 32 CPU
minutes a corner on the schematic cell, against 2.0 to 2.7 for the ideal
fixture, and on the extracted cell it resolves about two thresholds a
minute, about 70 minutes a corner (``signoff sim`` of commit 574eb47 at
the four corners, with eight runs sharing the machine). Its four runs
and the four of the trim fault would have taken the sign-off past CI's
two hours, and a run over its 60-minute limit fails. The bench was
therefore moved to ``benches/trim.toml``, run by ``make trim``, and its
four rows stand open in the lane's configuration. The trim fault is now
judged by the front-end bench, whose DC sweep of the schematic StrongARM
crosses the same bank boundaries (magnitudes 15 to 16) in one run at typ
(row frontend_trim_reversals: 0 on the clean design, 2 with the fault,
``signoff sim`` of commit 574eb47). The two longest block benches left
in CI are listed first so that their runs start first. The whole run is
estimated at about 500 CPU minutes.

The trim bench's cost can be cut by about half by searching one half of
each capture cell, because sampler F's decision is known only one cycle
later and takes about twice R's decisions, and both halves share one
StrongARM design. A schematic StrongARM with the drawn cell's wire load
on its integrating nodes would let the cheaper schematic cell stand in
for most corners. Neither change was made in this release.

14.2 Breakpoints and step limits of the block benches
-----------------------------------------------------
The delay and skew runs step 14 ps to 16 ps on average against their
20 ps limit, and close to 90 % of their CPU time goes to the device
models' evaluation, with the sparse solver's factor and solve steps at
8 % to 9 % (ngspice's own counts, delay deck's first 12 codes and skew
deck at typ). The delay deck took 4.1 Newton iterations a time point,
and a vntol of 100 µV or an abstol of 100 pA changed that count by
under 1 %. The skew deck's operating point took 27 s of its 160 s.

A pulse source sets a breakpoint at each of its corners, where the step
restarts at a tenth of its limit. The clocks of the sampler and
delay-glitch benches are therefore B sources with the same trapezoid.
The following table gives their runs before and after (``signoff sim``
of commit 32b4fff and of the change, user time of the whole command,
extracted capture cell in the sampler bench, seven to nine runs sharing
the machine, so the times carry about 10 % of noise).

.. list-table:: Pulse against B-source clocks
   :header-rows: 1

   * - Bench and corner
     - CPU before
     - CPU after
     - Figures before and after
   * - sampler, typ
     - 1.76 min
     - 1.57 min
     - offsets 1.786 and 1.586 mV, then 1.780 and 1.581 mV
   * - sampler, slow_cold
     - 1.76 min
     - 1.61 min
     - offsets 1.783 and 1.670 mV, then 1.784 and 1.670 mV
   * - delay_glitch, typ
     - 2.67 min
     - 2.30 min
     - 0 extra edges in 12 cycles, both

Five other changes were tried and dropped, because they moved a figure
by more than the stated tolerance (0.3 ps for a delay step, 0.2 ps for
a skew) or changed a trained code. The skew runs hold the extracted
capture cell, and the delay and model runs the schematic blocks.

* B sources in the delay bench removed 10 % of the time points and
  7.5 % of the Newton iterations over its first 12 codes, and the runs
  took 21.6 and 19.5 CPU minutes against 22.3 and 21.2 at typ and
  slow_cold. The last step moved by 0.5 ps at slow_cold (33.9 ps to
  34.4 ps) and the smallest by 0.27 ps, and the code-by-code delays by
  −0.7 ps to +2.6 ps at both corners. That scatter comes with any
  change of the time grid at a 20 ps limit, so a single step carries
  about 1 ps of numerical error in either version.
* A reltol of 2e-3 on top of them took the delay bench at typ to 18.8
  CPU minutes, and moved the smallest step from 14.98 ps to 13.78 ps.
* The same B sources in the skew bench cut its run at typ from 3.45 to
  3.07 CPU minutes but moved the strobe skew at code 0 from 5.96 ps to
  5.35 ps. A run at a 5 ps step limit gave 6.33 ps, so the pulse
  version is the nearer one.
* Source stepping in place of gmin stepping for the skew deck's
  operating point took 21.4 s of analysis against 28.1 s at typ, with
  the operating points at most 0.67 mV apart. The figures stayed within
  0.02 ps at typ, slow_cold and slow_hot, but at fast_cold the strobe
  skew at code 0 moved from 6.31 ps to 5.94 ps (``signoff sim`` of the
  change, against its own decks run by ngspice with gmin stepping).
* B sources for the clock and data sources of the model bench's strobe
  and data runs took 7 % off the strobe run, but moved byte 0's trained
  reference code at typ from 16 to 15, with the strobe range moved by
  only 1.3 ps of 2693 ps. The reference training sits on a tie there.

The lane's transistor run is held by its step limit (6961 time points
in 139 ns in the stopped sign-off run of commit c01cff8, typ), and its
reltol is already 2e-3, so it was left as it is. The changes kept save
about 7 CPU minutes of CI's estimated 500, and the 150-minute target
needs fewer runs rather than cheaper ones (``ci_cpu_budget`` stays
open).

14.3 Cost of the trim-transfer bench
------------------------------------
A profile of the bench of commit 32b4fff at typ on the extracted cell
(``signoff sim``, capped at the first codes of each sign) put its cost
in the number of decision cycles, not in any one part of a cycle:

- Circuit: each extracted capture cell holds 1038 transistors (248 of
  them the trim banks' MOS capacitors), 1254 capacitors and 175 nets,
  so the two cells carry about 2080 of the deck's 2570 devices. The
  rest is the ladder (142 transistors, 35 resistors), nine input
  amplifiers of 23 devices, 31 register-sized source inverters and the
  clock path, where the fourteen other stub buffers are one instance of
  18 devices (m=14). Loading the devices takes 92 % of ngspice's
  analysis time (190.8 of 208.4 s in a profile of the new deck),
  factoring and solving 5 % with KLU, and the control loop's stops,
  resumes and searches fit in the rest.
- A cycle (1.667 ns) took 55 accepted and 6 rejected time points and
  about 245 Newton iterations, about 9 s of CPU with eight runs sharing
  the machine. Under the 50 ps step limit 33 points would do; the other
  22 were runs of short steps after breakpoints. The stop at each cycle
  (``stop when time = ...``) and each corner of the two pulse sources
  set one, four a cycle besides the stop, and after each the step fell
  to about 1 ps and doubled back over 6 to 10 points. The pad sources'
  level steps after ``alter`` added no accepted points: a run that
  stepped both pads by 2 mV every cycle took the same 55 a cycle as one
  whose alters had failed.
- The start took three operating points by gmin stepping, about 250
  Newton iterations each (the separate ``op``, the DC sweep of 33 points
  and the transient's own), about 40 s.
- Searches: code 0 of each sign took 24 cycles (13 decisions of R, 20
  of F), and the later codes 15 to 32 cycles each. One pad level a cycle
  served both samplers, aimed at R while R was open, and F's decision on
  it was known only a cycle later, so F took 14 to 30 decisions a code
  against R's 4 to 16. The capped run of the first 8 codes of each sign
  took 165 cycles.

The deck now gives each sampler its own pad turn, as data does: the pad
moves to F's next probe 0.3 ns after R's edge and to R's 0.3 ns after
F's, so each decision is read about 1.1 ns after it is taken and the
threshold that the next probe tests is known when it is chosen. The
pad and clock sources are raised cosines (no breakpoints), the stops
are on a node that carries time, the trim codes of each sampler move
on as soon as its code is bracketed, each code is predicted a mean step
on from the last eight (bit weights learnt from single steps carried
each threshold's eighth-of-a-millivolt quantisation into every
prediction), the first probes sit a quarter resolution inside the
prediction, the band is predicted from the mean of the last ones, the
DC sweep takes five points and no separate operating point, KLU solves
the matrix and unmoved devices are bypassed. A cycle now takes about 35 points and 180 to 195
iterations. On the same first 8
codes of each sign at typ (old search capped there, commit 32b4fff)
the new search without device bypass (a development version of the
deck, not kept as a commit) agrees within 0.21 mV on every threshold,
0.05 mV on the largest step (3.150 against 3.198 mV) and 0.25 mV on the
shift at magnitude 7; with bypass (the search as committed) within
0.27 mV, 0.14 mV (3.010 mV) and 0.29 mV. Each
threshold is the middle of two brackets of 0.25 mV, so two searches
that take different probes may differ by 0.25 mV on a threshold and
0.5 mV on a shift.

Tried and not taken, on the first 24 pad turns at typ against 2303
Newton iterations at the 50 ps limit: a 100 ps or 200 ps limit (2716
and 2769 iterations), 35 ps and 25 ps (2711 and 3395), the gear method
(3271), abstol 1e-10 with vntol 1e-5 (2254). reltol=2e-3 saved 11 % of
the iterations but was not checked against the old search, so it is not
in the deck. Device bypass (``.option bypass=1``) took 14 % less CPU
over the same 24 turns at the same iteration count and is in the deck,
though the whole runs, on a machine shared with other runs, do not
show the saving clearly. One input amplifier at m=7 in place
of the seven others gives the same vref to 1 nV but draws 1.2 mA less
from vdd than the seven, so the multiplier does not reach all of the
amplifier's devices, and the seven stay.

The bench still misses the cost set for it. At the four corners
(``signoff sim`` of commit 2b4ca94, all four at once on the 8-core
machine with about nine jobs runnable) it took 32.5 minutes of wall
time at typ (282 cycles), 45.3 at slow_hot (489 cycles), 47.7 at
slow_cold (454 cycles) and 34.7 at fast_cold (269 cycles). An earlier
run of the same deck, two at a time, reached the same cycle counts and
figures at typ, slow_hot and fast_cold in 29.9, 40.5 and 29.2 CPU
minutes. A code took 4
to 20 decisions, 5.9 on average over the first 95 at typ, and more at
slow_cold, where the band varied from 0.7 to 2.7 mV between codes and
71 decisions were still between logic levels when read about 1.1 ns
after their edge; each of those costs the next decision too. The
largest steps at the top codes (3.91 mV at typ, against 3.44 mV on the
schematic cell) come where the band also varies most (0.16 to 1.78 mV
at typ), so part of them is the search's own scatter. Fewer decisions
a code need a quieter threshold or a search that bears its scatter,
and fewer iterations a cycle fewer devices, four fifths of which are
the two extracted cells. The open item is ``trim_bench_cost``.

15 Stock flow of the logic
==========================

15.1 Congestion after timing repair
-----------------------------------
The slice logic goes through the kit's stock OpenROAD flow by
``flow/run.tcl`` (``make flow``) at the slow and fast library corners
with a 5 % derate, clk at 150 MHz and the three clk300 clocks at
300 MHz. A run of the flow as first written, before the changes of Section 15.2, on
two threads, placed 50,356 cells with 6,051 flops at 51.9 % of a
1,506,756 µm² die and then stopped in global routing with congestion
(GRT-0116) in the incremental reroute after timing repair. The first
global route had 24 % usage and no overflow. When repair ended, setup
was −0.66 ns at the slow corner (176 violating endpoints, the worst on
the TX DBI encoder's ``last_sent``) and hold +0.070 ns. The run took
48 minutes and about 80 CPU minutes to its stop, 20 of them in the clock
tree's timing repair and 54 in global routing.

Two causes stand out. The DBI encoder decides eight beats in a chain
that starts at the synchronised, quasi-static DBI enable and must settle
in one clk300 period, which it misses by about 2.2 ns on the synthesised
netlist without the word-rate multicycle that the SDC now gives it.
The reference trainer's tables (about 1,400 flops) make the logic
register-heavy, which sets the cell count and the flow's run time. The
next steps are the word-rate relation for the enable's synchroniser, a
shorter clock tree (a larger CTS_BUF_DISTANCE), a lower layer adjustment
or utilisation for the congestion, and smaller trainer tables in the
RTL. Until the flow closes, its bench stays out of CI, because it would
add over 80 CPU minutes to a run that is already over its budget, and
its three rows stand open.

15.2 Smaller trainers and one repair after the clock tree
---------------------------------------------------------
Four restructures of the RTL shrink the logic and shorten its paths
without changing what it does. The reference trainer's two edge tables
are read through one port, addressed by the stage (each stage reads them
at one code at most); the eye trainer's PRBS checkers keep 9-bit counts,
since a probe blanks them and stops at 32 words, so none passes 256; the
DBI encoder applies its enable after the chain of decisions, which does
not depend on it; and the eye trainer registers its probe verdict in the
COUNT word that stops the counts, one word before JUDGE reads it.
Yosys's generic cell counts (``make -C rtl synth``) fell from 40,081 to
33,824 for ``hardix_slice``, from 9,360 to 7,577 for the reference
trainer and from 5,048 to 3,707 for the eye trainer. ``make -C rtl
test``, ``make -C rtl bench`` (35 cases), the reset test and ``make -C
rtl c-test`` (41 cases) print the same lines as before the change,
word-cycle counts included, so training time is unchanged. Yosys's
``equiv_induct`` proves the reference trainer's registers and outputs
equal to the earlier RTL (five combinational nets that the new RTL
computes differently outside the stages that read them are left out of
the matching), and the DBI encoder's outputs and registers equal; the
eye trainer's narrower counts and early verdict are equal only in
reachable states, which induction alone does not show, so for them the
benches are the evidence.

A first try also shared the width table's four read ports by the stage.
The stage's decode then led every width read, and the clock tree's
repair stopped improving at −0.62 ns on the reference trainer's ladder
code (``vref``), which its width reads decide in the same word; the run
was stopped there by hand after about 10 minutes of that repair. The
width table keeps its four ports.

The flow's settings changed too: its repair after global routing is left
out (``SKIP_INCREMENTAL_REPAIR``), because the incremental reroute after
it stopped the run of Section 15.1, and the repair after the clock tree
keeps margins for routing instead (0.1 ns of setup, 0.08 ns of hold);
``CTS_BUF_DISTANCE`` went from 100 to 150 µm.

The run of ``tclsh flow/run.tcl`` (``make flow``) on commit 8394a59, on
two threads beside other simulations, synthesised 48,159 cells
with 5,927 flops (661,472 µm² of cells before the floorplan drops the
synthesis buffers) and placed them on a core of 1,316,683 µm² at 50 %
utilisation. The clock tree took 930 buffers. Its repair inserted 212
buffers and resized 979 cells and then stopped with "Unable to repair
all setup violations" at −0.254 ns (608 endpoints still counted by the
repair, which works to a 0.1 ns margin); the hold repair ended at +0.083
ns. Global routing then ran without overflow at 22.7 % usage and 2.58 m
of wire. To there the run took 25 minutes of wall time and 41.4 CPU
minutes, 27.7 of them in global routing, where the pin access of the
45,900 instances alone took 703 s of wall time and 23 CPU minutes; the
clock tree's stage, its repair included, took 7.9 CPU minutes, against
20 for the repair alone in Section 15.1. Detailed routing repeated the
pin access (12 minutes 42 s of wall time, 25 CPU minutes) and then
routed for 16 minutes of wall time to 30 % of its first iteration, with
3,199 violations by then. At that pace it could not finish in the time
the run had, so the run was stopped there by hand, 56 minutes after it
started and at about 100 CPU minutes (the detailed routing's share
estimated from its wall time on two threads). The routed figures are
therefore still not reached.

An OpenSTA session on that run's clock-tree database, at the slow
corner, shows what the repair left. The worst are the rx_data outputs
(−0.25 ns): the path from the DBI enable register through the decoder's
XOR to the port starts 1.64 ns late, at the tree's latency, while the
output budget counts from the ideal edge, and it still runs through two
sg13g2_buf_1 stages of the fanout trees that repair_design builds for
the fanout limit of 8, at 0.77 and 0.87 ns each. Then come the RX FIFO
writes at rx_clk300 (−0.24 ns), the TX gearbox's upper and d registers
(−0.22 ns) and the RX gearbox's asynchronous reset, which the SDC holds
to one rx_clk300 period (−0.17 ns). Counting the port budgets from the
mean clock arrival, as sign-off does (``at_mean_arrival``), gives the
outputs +1.39 ns in the same session but moves the inputs later by the
same latency: the path from paddr[3] into the register block falls to
−1.45 ns and the one from rst_n to the eye trainer's counts to −1.71 ns,
which the repair after the tree would then have to take on. That change
is not in the flow yet.

The next steps are the port budgets from the mean arrival with a repair
that reaches the reset and APB input trees, wider buffers in the fanout
trees of the DBI enable and the FIFO write enables, and a cheaper pin
access, which the flow runs twice and which took about half of the run's
CPU time. The eye trainer's early verdict came after this run. Until the
flow closes, its bench stays out of CI and its three rows stand open.

16 Strobe margin scan
=====================

16.1 Unfinished edges
---------------------
The margin scan (``make margin``, ``benches/margin.tcl``) forces the
strobe code on the transistor lane with the trained swap, reference and
trim codes and counts errors in 128 PRBS7 bits a code. Its first search
bisected across half a UI on each side of the trained code and could
land past a narrow failing band in the next eye, so it was stopped and
replaced by quarter-UI coarse steps that stop at the first failing code,
then bisection, with a code one UI from the other side's first failing
code taken as failing because the eye repeats every UI. Its first round
also ran the trained code alone on two slots. The trained code now
shares the first round with the coarse points.

Each forced code costs 26 to 28 CPU minutes of transient on the
extracted capture cell, against the 10 to 18 expected, so both corners
were stopped after three rounds (``signoff sim benches/margin.toml`` of
commit 984d0ee, tables recounted from the finished codes' waveforms at
commit bfc48dc). No edge is bracketed closer than 5 codes at typ or 7
codes at slow_hot, and the error-free ranges in datasheet Section 4.5
are lower bounds. The scan now writes its table after every round, and
its recount mode rebuilds a stopped run's table from the finished
codes' waveforms and fails when the counts disagree with the run's log.
A clean-up of the run folder that raced the slow_hot start removed its
output once, so slow_hot was started again.
