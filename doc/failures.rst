=====================
Hardix design failures
=====================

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
the range grows to 1820 ps at fast_cold.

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
