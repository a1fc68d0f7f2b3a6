# Hardix

Hardix is the PHY data slice of a stacked-memory bus in the style of HBM, built in IHP SG13G2 1.2 V CMOS. It carries 16 DQ in two bytes at 1.2 Gb/s per pin across a 3 mm silicon interposer wire, from a transmitter on the memory die to a receiver on the compute die. Each byte has one DBI wire and a forwarded 600 MHz DDR strobe. Capture is half rate: one input stage drives two matched source-follower branches, the strobe reaches both StrongARM samplers through one trunk with equal stubs, and the rising-edge half retimes through a master-slave flip-flop while the falling-edge half retimes through a master-slave-master flip-flop, so both bits leave on the same clock edge.

The slice logic and the model train the lane at every corner. At each corner the model bench simulates the blocks on transistors, builds the peak-distortion model and the lane tables from them, and trains the real logic (SystemVerilog under Verilator) on those tables. The lane bench then runs the transistor lane with exactly the swap, strobe, reference and trim codes that the logic found, with no transistor-level search, and compares the model's eye with the transistors', at the RX pad and at both sampler inputs.

This release completes the drawn capture cell and adds the slice's firmware side. The capture cell, from the input amplifier's outputs to the retimed bits, is drawn in Magic Tcl, passes the kit's DRC deck and LVS, and its capacitance-only extraction replaces the schematic in every bench that holds it: the lane, sampler, skew, trim-transfer and decision benches. The skew bench slices at the ladder's trained code and takes the data skew from the two halves' eye centres, the trim-transfer bench is driven through the real splitter, and a decision bench measures how long each StrongARM takes after its clock. The logic now decodes the strobe code into the delay line's 127 unit wires, a C training library (`c/`) drives the sequencer from firmware and is tested through the Verilated slice on every lane table, one script takes the logic through the stock OpenROAD flow (it does not yet reach a routed design), and a datasheet (`doc/datasheet.rst`) gathers the slice's pins, registers, figures and training sequence.

## 1 Block diagram

Figure 1 shows one lane: a victim DQ between two aggressors, with its byte's strobe pair, reference ladder, strobe path and byte toggle. The aggressors enter at their own 600 MHz selectors, so they switch on the victim's clock edges.

```
 memory die                                              compute die
 d[3:0] 300 MHz -> serializer (4:1, 2:1 selectors) -> driver -> pad == interposer == pad -> input_amp -+-> follower A -> strongarm R -> sr_latch -> ff_ms  -+
                                                                                                      |                                                     +-> 1:4 tree -> rx gearbox
 clk600 -> TX toggle -> clk300                                                                        +-> follower B -> strongarm F -> sr_latch -> ff_msm -+
 (1,0) -> selector -> driver -> pad == STB_P == pad -+                       vref_ladder -> input_amp (reference side)
 (0,1) -> selector -> driver -> pad == STB_N == pad -+-> input_amp -> strobe_receiver -> swap -> delay_line -> trunk -> stubs (clk, clkb) -> samplers, flip-flops
                                                                                                                    +-> byte toggle -> clk300 to the 1:4 trees
```

The logic (`rtl/`) holds the register block, the training sequencer, PRBS7 generator and checker, DBI, offset calibration, eye and reference training, and both gearboxes, with `hardix_slice` at 16 bits. Its registers are listed in `doc/registers.rst`. The model (`model/`) is described in `doc/model.rst`.

## 2 Results

The table gives the figures of the sign-off run of this release (`.ci/run` on a clean clone of commit aa40bd4, CI=true, empty HOME, on the 8-core machine) against the specification's limits. Transistor figures from the lane, sampler, skew and decision benches come from the capture cell's capacitance-only extraction, with the blocks ahead of it and the strobe path as schematics with junction areas and estimated wire loads; every other transistor figure is schematic. The trim-transfer figures come from `signoff sim` runs of commit 2b4ca94 by `make trim`, and the flow's from the run of `make flow` on commit 8394a59, both outside CI. Model figures come from the Python model built from that corner's block simulations, and the lane runs on the codes that the logic trained on those tables. Mismatch runs use 30 fixed seeds at typ. The table was compared with that run's values for the eye, agreement, offset, skew, delay line, driver, reference settling, training time and strobe margin rows. The run exited 0 with SIGNOFF OPEN: 36 of 47 spec items passed, every failing one stands in `signoff/pending`, and all 5 faults were caught.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | 0 (128) | lane, extracted capture cell |
| Inner eye height at the RX pad, both neighbours switching | at least 350 mV | 947.7 mV | 873.8 mV | 890.9 mV | 1016.9 mV | lane, extracted capture cell |
| Model against transistors at the RX pad, eye height | at most 20 % | 1.6 % | 1.8 % | 2.1 % | 1.2 % | lane |
| Model against transistors at the RX pad, eye width | at most 20 % | 4.5 % | 6.4 % | 6.4 % | 0.9 % | lane |
| Model against transistors at the sampler inputs, eye height, worse half (project row) | at most 20 % | 2.5 % | 2.5 % | 29.2 % (not met) | 0.4 % | lane |
| Model against transistors at the sampler inputs, eye width, worse half (project row) | at most 20 % | 8.2 % | 10.6 % | 40.4 % (not met) | 1.3 % | lane |
| Sampler decision delay after its clock, worst of both samplers and edges (reported) | | 161.3 ps | 210.9 ps | 211.8 ps | 127.1 ps | lane's decision run, extracted capture cell |
| Decision at the trained code to the nearer edge of the model's 1e-12 eye about the transistor eye centre (project row) | at least 0.15 UI | 0.088 UI (not met) | 0.022 UI (not met) | 0.010 UI (not met) | 0.142 UI (not met) | lane |
| Energy per data bit, DBI and strobe path over 8 bits | at most 6 pJ/bit (typ) | 3.61 pJ/bit | 2.92 | 2.71 | 4.40 | lane, extracted capture cell |
| Trained strobe code, reference code (byte 0) | | 60, 16 | 34, 16 | 17, 13 | 77, 17 | logic on the model, lane bench |
| Peak-distortion eye width, 16 bits, 1e-12 | at least 0.4 UI | 0.571 UI | 0.553 UI | 0.466 UI | 0.604 UI | model |
| Trained strobe to the nearer edge, model alone | at least 0.15 UI | 0.274 UI | 0.253 UI | 0.222 UI | 0.290 UI | model |
| Training time (stretch) | at most 40 µs | 32.7 µs | 27.7 µs | 24.2 µs | 38.7 µs | logic on the model |
| Eye width, dies 120 mV apart (up, down) | | 0.529, 0.549 UI | 0.518, 0.535 UI | 0.417, 0.475 UI | 0.583, 0.525 UI | model |
| Strobe drift with the compute die's supply | | −62 ps/10 mV | −79 ps/10 mV | −80 ps/10 mV | −43 ps/10 mV | model |
| Margin after the retraining step | | 0.180 UI | 0.159 UI | 0.186 UI | 0.179 UI | model |
| Sampler offset after trim, worse half | at most 12 mV | 1.78 mV | 2.57 mV | 1.78 mV | 1.78 mV | sampler, extracted capture cell |
| Sampler offset after trim, 30 seeds, worst | at most 12 mV | median 3.02 mV, worst 4.96 mV | | | | sampler, extracted capture cell |
| Sampler offset before trim, 30 seeds (stretch, reported) | | median 11.9 mV, worst 27.0 mV | | | | sampler, extracted capture cell |
| Largest trim step, pad-referred (project row) | at most 4 mV | 3.91 mV | 4.52 mV (not met) | 3.47 mV | 3.91 mV | sampler_trim by `make trim`, extracted capture cell |
| Trim range, raising and lowering (project rows) | at least 60 mV each | +93.9, −93.6 mV | +95.5, −95.3 mV | +68.4, −67.5 mV | +94.7, −95.0 mV | sampler_trim by `make trim`, extracted capture cell |
| Trim steps of the wrong sign across the bank boundaries (project row) | 0 | 0 | | | | frontend, schematic StrongARM at DC |
| Half-to-half skew, eye-centre data plus strobe | at most 20 ps | 5.98 ps | 11.18 ps | 7.55 ps | 6.32 ps | skew, extracted capture cell |
| Half-to-half skew, 30 seeds | at most 20 ps | median 16.4 ps, worst 45.7 ps, 14 of 30 over 20 ps (not met) | | | | skew, extracted capture cell |
| Data skew, eye centres and worst single edge (reported) | | 0.02, 3.20 ps | 0.02, 2.86 ps | 0.03, 2.35 ps | 0.01, 2.98 ps | skew, extracted capture cell |
| Delay line smallest and largest step | at least 0, at most 50 ps | 15.0, 24.5 ps | 24.2, 37.1 ps | 20.8, 34.8 ps | 4.4, 17.8 ps | delay, schematic |
| Delay line range, code 0 to 127 | at least 833 ps | 2693 ps | 4163 ps | 3818 ps | 1783 ps | delay, schematic |
| Strobe path energy at codes 0 and 127, over 8 bits (reported) | | 0.99, 1.90 pJ/bit | 0.87, 1.76 pJ/bit | 0.84, 1.71 pJ/bit | 1.14, 2.08 pJ/bit | delay, schematic |
| Driver output resistance, worse of pull-up and pull-down (project row) | at most 50 ohm | 25.4 ohm | 34.6 ohm | 29.4 ohm | 17.9 ohm | driver_rout, schematic |
| vref back within 1 mV after nine lanes leave calibration (project row) | at most 193 ns | 50.8 ns | 62.1 ns | 56.3 ns | 35.2 ns | vref_exit, schematic |
| vref excursion and shift, nine lanes (reported) | | 41.2, 2.5 mV | 49.4, 3.5 mV | 29.8, 1.7 mV | 39.1, 2.2 mV | vref_exit, schematic |
| Logic bench failures (cases) | 0 (at least 7) | 0 (35) | | | | logic |
| C library failures (cases) (project rows) | 0 (at least 41) | 0 (41) | | | | c_library, Verilator on every lane table (commit 2b4ca94) |
| Flow setup and hold slack, slow and fast, 5 % derate | at least 0 ns | not reached: −0.254 ns and +0.083 ns when the repair after the clock tree ended; detailed routing stopped unfinished | | | | `make flow`, outside CI (commit 8394a59) |
| Flow violations | 0 | not reached | | | | `make flow`, outside CI |
| Outputs unknown after reset | 0 | 0 | | | | logic, Icarus |

A run of 128 bits shows that the lane works at each corner. It proves no error rate, and ngspice's devices carry no noise in transient. The model's eye at 1e-12 is an estimate that assumes 5 ps rms random jitter on data and strobe, 30 ps peak deterministic jitter on the strobe, ±15 ps of per-bit skew, the 20 ps half-to-half skew limit and the sampler aperture and threshold items of the budget, with DBI letting at most five of a byte's nine wires (the DBI wire among them) switch in one UI (`doc/model.rst`). The model bench prints the budget items of the byte with the narrower eye.

The half-to-half skew under mismatch is not met. With the skew bench slicing at the ladder's trained code and the data part taken from the two halves' eye centres, the 30 seeds read a median of 16.4 ps and a worst of 45.7 ps on the extracted cell, nearly all of it strobe skew between the delay line's two chains. A strobe trim set exactly at each code would leave about 1.2 ps (Hardix design failures, Section 11.6), and the per-byte skew trim is the next release's. On the extracted cell the StrongARMs decide 126 ps to 211 ps after their clock's mid-supply crossing, 30 ps to 60 ps later than on the schematic, because the integrating nodes carry the drawn wiring and the larger trim units that the trim range at slow_cold needs (Section 13.8). The logic's code, trained on a model that times each sampler from its clock pin, therefore leaves less than the project row's 0.15 UI between the decision and the nearer edge of the model's eye at every corner. The model's sampling point is mended in the next release.

The trim-transfer bench that the review asked for (R3-3) drives two capture cells from their pads through the real input amplifiers and followers. It took about 70 CPU minutes a corner on the extracted cell, one pad level a cycle serving both samplers of a cell; each sampler now has its own pad turn, as data does, so every decision is aimed and its history known, and smooth sources, stops that set no breakpoints, a mean-step prediction and KLU cut a corner to 30 to 48 minutes with other runs sharing the machine, still too long for CI, so it runs by `make trim` outside CI and its rows stand open (Hardix design failures, Section 14.3). At the four corners (`signoff sim` of commit 2b4ca94) the largest step is 3.91 mV (typ), 4.52 mV (slow_hot, over the 4 mV limit; `signoff/pending`), 3.47 mV (slow_cold), 3.91 mV (fast_cold), the ranges +93.9 and −93.6 mV (typ), +95.5 and −95.3 mV (slow_hot), +68.4 and −67.5 mV (slow_cold), +94.7 and −95.0 mV (fast_cold), with no reversal; on the first 8 codes of each sign at typ the old and new searches agree within 0.27 mV on every threshold. The ladder now sits at each corner's trained code in this bench and in the decision bench, whose worst delay is 161.26 ps at typ (code 16) and 211.77 ps at slow_cold (code 13, `signoff sim` of commit 2b4ca94). The front-end bench carries the trim fault, because a fault reruns its bench at every corner the row holds. The strobe receiver, swap, line, trunk root, toggle and the byte's 18 stubs take 1.42 pJ/bit of the lane's energy at typ at the trained code (probe runs of the delay bench's circuit, Section 9.15), about twice the 0.7 pJ/bit of the plan's budget. These stand in `signoff/pending` with the other open items.

Figure 2 shows the eye at the RX pad in the lane run at typ of the sign-off run of commit c01cff8, with the capture cell extracted. The run of commit aa40bd4 gives the same eye height at typ (947.7 mV).

![Eye at the RX pad, typ](doc/eye_rx_pad.png)

The review items and the runs that cover them are listed in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.

## 3 Capture cell layout

The capture cell is drawn by `layout/capture.tcl`, a Magic script that draws each leaf from its own script (`layout/capture_<leaf>.tcl`), places the instances and draws every wire by explicit coordinates. It holds both followers, the two stub buffers, both StrongARMs with their SR latches and the five latches of the retiming flip-flops (346 devices). The input amplifier with its dividers stays a schematic block ahead of it, in `spice/capture.spice`.

![Capture cell layout](doc/capture_layout.png)

The plan is mirror-symmetric about the vertical axis between the two halves (Figure 3). Both followers sit side by side at the axis in matched wells, and the amplifier's outputs enter from the bottom edge on Metal4. Sampler R and sampler F above them are mirror images, each StrongARM itself symmetric about its clock axis with its trim capacitors in compact arrays beside its integrating nodes. Each half's stub buffer sits over its sampler's clock pin, with the SR latch and the retiming latches toward the axis. The strobe trunk (clk on Metal5, clkb on Metal4) enters at the axis from the top edge and runs at right angles to the Metal3 data wires to both buffers at equal distance. The two follower wires of each half have equal length and four vias each, the sampler stubs are equal, and every latch stub has a twin of equal length in the other half, with open branches on the R half as long as those to the F half's third latch.

The cell measures 165.2 by 57.4 um (9480 um², the sign-off figure `capture_cell.area_um2`) and carries 751 fF of wiring in its capacitance-only extraction. `make layout` builds it, and `signoff run signoff/capture.toml` checks it: zero DRC errors in the kit's KLayout deck, 346 devices and 31 ports matched by LVS. The table gives the extracted wiring capacitance of the critical nets (ground and coupling, leaves' own wiring included), from the sign-off run named in Section 2.

| Net | Wiring capacitance |
|---|---|
| Follower outputs of the R half, sp_r and sn_r | 11.21 fF, 11.41 fF |
| Follower outputs of the F half, sp_f and sn_f | 11.21 fF, 11.41 fF |
| StrongARM integrating nodes, di_p and di_n of R and of F | 17.84 fF, 17.76 fF, 17.85 fF, 17.76 fF |
| Sampler R's clock and its latches' clocks, ck_r and ckb_r | 23.66 fF, 19.38 fF |
| Sampler F's clock and its latches' clocks, ckb_f and ck_f | 26.46 fF, 22.35 fF |
| Trunk inside the cell, clk and clkb | 10.80 fF, 11.61 fF |

The five retiming latches are clocked from these four stub nets. The skew bench's row on the capture cell's own configuration cannot pass in the sign-off tool, because a row of kind analog is judged only when every block of its bench is drawn, and the skew bench must feed the cell from the strobe path, pads and input amplifier, which are not. The same figure is held on the extracted cell at every corner by `half_skew` in the lane's configuration (Section 2), and the capture row stands in `signoff/pending` with a `tool:` reason.

## 4 Runs and their cost

Each bench's runs in CI are listed below with the CPU time of one run, from the sign-off run of commit c01cff8 and the `signoff sim` runs named in Section 2, on the 8-core machine with seven to nine runs sharing it. The lane and model benches also print the CPU time of each simulation they make. A fault reruns its row's bench at every corner the row holds.

| Bench | Runs in CI | CPU a run | What it runs |
|---|---|---|---|
| `lane` | 4 | 33 to 37 min | model training steps (about 5 min), the decision deck (2.6 to 2.9 min), then 150 UI of the transistor lane on the extracted capture cell (27 to 31 min) |
| `delay` | 4 | 16 to 20 min | all 128 codes in one transient |
| `model` | 4, and 4 for the driver fault | 8 to 10 min | block simulations, model, logic on the tables, drift |
| `skew` | 4, 30 seeds, and 4 for the stub fault | about 2.5 min | strobe pad to both samplers on the extracted cell, one transient from code 127 to code 0 |
| `sampler` | 4, and 30 seeds | about 1.6 min | calibration, then the residual from the pad, extracted cell |
| `decision` | 4 | about 3 min | both samplers' decision delay by bisection, extracted cell |
| `tx`, `frontend` | 1 each, and 1 frontend run for the trim fault | 6.6 min each | block benches at typ, the transmitter loaded by the interposer and the far receiver inputs |
| `delay_glitch` | 4 | about 2.3 min | single-unit code steps with the strobe running |
| `deser_start`, `divider_step`, `channel`, `vref_exit`, `driver_rout` | 4 each | under 1.5 min | review runs DR-2, DR-12, DR-8, DR-11 and the driver's resistance |
| `logic` | 1, and 1 for the range-flag fault | 6 s (36 s with its build) | Verilator bench on the lane tables, Icarus reset test |
| `c_library` | 1, and 1 for the access-reset fault | about 10 s (about 60 s with its build) | C training library through the Verilated slice on every lane table, against the sequencer alone |
| `margin` | none (`make margin`) | 26 to 28 min a forced code | the lane bench's transient at each forced strobe code, typ and slow_hot |
| `flow` | none (`make flow`) | 41 min to global routing, detailed routing past 56 min of wall time on 2 threads | stock OpenROAD flow of the logic at the slow and fast corners |
| `sampler_trim` | none (`make trim`) | 29 to 41 min (30 to 48 min of wall time in the runs of commit 2b4ca94) | two extracted capture cells, all 64 trim codes on both samplers, two thresholds a code, each sampler on its own pad turns |
| capture cell configuration | 1 | 11 min | DRC, LVS, extraction and the skew bench at four corners |
| unit tests | 1 | about 10 min | Tcl measures and the known-answer tests of every bench deck on stand-ins, channel, model and logic tests |

The sign-off run of commit aa40bd4 (`.ci/run` on a clean clone, CI=true, empty HOME, on this 8-core machine) took 107 minutes of wall time and 535 CPU minutes of user time, against 269 to 309 for release 2 and a target of about 150, and it came within 13 minutes of CI's two hours. It exited 0 with SIGNOFF OPEN (36 of 47 spec items, every failure listed, 5 of 5 faults caught). The extracted capture cell lengthens every run that holds it (the lane's transient from about 16 to about 29 CPU minutes). The trim-transfer bench (30 to 48 minutes a corner), the margin scan (about 27 CPU minutes a code) and the stock flow (over 100 CPU minutes) run outside CI for the same reason. On a 2-core machine such a run cannot finish inside two hours. The cost is an open item (`ci_cpu_budget`, Hardix design failures, Section 14.1).

Longer runs are make targets outside CI: `make trim` runs the trim-transfer bench on the extracted cell at the four corners (`benches/trim.toml`), `make margin` the strobe margin scan of the transistor lane at typ and slow_hot (`benches/margin.toml`, about 27 CPU minutes a code), `make tables` remakes the lane tables, and `make crossed` runs the block benches at the crossed corners of `benches/crossed.toml`, whose figures are in `doc/design_review.rst` (Section 7).

## 5 Set-up and use

On a fresh machine of the project's kind, the first command installs the packages and runs the main job (every netlist built from its schematic, the logic and its harness built, the capture cell drawn, then the lane at typ, whose stage lines are shown as the run goes, about 35 minutes); the second runs the unit tests and the whole sign-off:

```
make setup all
make test
```

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice, xschem, Magic, KLayout's Python module, Verilator, Icarus Verilog, Yosys, g++, Tcl with tcllib, and Python 3 with numpy and scipy, with the IHP SG13G2 PDK under `$PDK_ROOT`. `make setup` installs the Debian and Python packages and checks that the rest is present. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the list of open items in `signoff/pending`, which `make test` prints at its end. `make layout` draws the capture cell into `build/layout/capture_cell/`, and `make layout-plot` redraws its plot. `make lane LANE_BENCH=logic` tries the main job's last step on the logic bench in about 10 seconds, and `LANE_CORNER` picks another corner. `make tables` remakes the lane tables in `tests/cases/tables/` from the model bench at every corner (about an hour), and `make plots` remakes the plots from the last lane run at typ. `make c-test` runs the C library's test (about 10 CPU seconds), `make trim` the trim-transfer bench at the four corners (30 to 48 minutes each) `make margin` the forced-code margin scan (Section 4.5 of the datasheet) and `make flow` the stock OpenROAD flow of the logic (over 100 CPU minutes, on two threads). `make plots` and the margin plot need matplotlib, which `make setup` does not install because CI draws no plot.

## 6 Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted by `make netlist` |
| `spice/` | hand-written composites: flip-flops, toggle, serializer, transmitter, splitter, the drawn capture cell's top and its composite with the input amplifier, delay line, strobe path, deserializer, receiver, byte load and lane |
| `layout/` | Magic scripts of the capture cell, one a leaf and one for the top |
| `c/` | C training library (`hardix.h`, `hardix.c`) |
| `flow/` | stock OpenROAD flow of the logic: settings, constraints and the script that reads its reports |
| `channel/` | interposer RLGC model and its loss plot |
| `benches/` | ngspice testbenches, the model bench (`model.tcl`), the lane bench (`lane.tcl`) with its deck writer (`lane_deck.tcl`), the margin scan (`margin.tcl`, `margin.toml`) and the crossed-corner configuration (`crossed.toml`) |
| `model/` | peak-distortion model, lane tables and drift, in Python |
| `rtl/` | slice logic, its Verilator bench, table harness and C library test, the Icarus reset, gearbox and strobe-decoder tests |
| `lib/`, `tests/` | measurement code of the lane bench and its tcltest tests, the known-answer tests of every bench deck on behavioural stand-ins (`tests/deck_*.test`), the channel and model tests, test cases and planted faults |
| `scripts/` | netlist check, capture-cell netlist generator, GDS finishing, layout, eye and margin plots, PRBS table and reference-code generators, live log of a bench run |
| `signoff/` | sign-off configurations of the lane and of the capture cell, the locked limits and the open items (`benches/trim.toml` holds the trim-transfer run outside CI) |
| `doc/` | datasheet, design review, model, register map, C library, failure notes, plots and the margin scan's tables (`doc/margin/`) |
