# Hardix

Hardix is the PHY data slice of a stacked-memory bus in the style of HBM, built in IHP SG13G2 1.2 V CMOS. It carries 16 DQ in two bytes at 1.2 Gb/s per pin across a 3 mm silicon interposer wire, from a transmitter on the memory die to a receiver on the compute die. Each byte has one DBI wire and a forwarded 600 MHz DDR strobe. Capture is half rate: one input stage drives two matched source-follower branches, the strobe reaches both StrongARM samplers through one trunk with equal stubs, and the rising-edge half retimes through a master-slave flip-flop while the falling-edge half retimes through a master-slave-master flip-flop, so both bits leave on the same clock edge.

The slice logic and the model train the lane at every corner. At each corner the model bench simulates the blocks on transistors, builds the peak-distortion model and the lane tables from them, and trains the real logic (SystemVerilog under Verilator) on those tables. The lane bench then runs the transistor lane with exactly the swap, strobe, reference and trim codes that the logic found, with no transistor-level search, and compares the model's eye with the transistors', at the RX pad and at both sampler inputs.

This release draws the capture cell, from the input amplifier's outputs to the retimed bits, in Magic Tcl. It passes the kit's DRC deck and LVS, and its capacitance-only extraction replaces the schematic in every bench that holds it: the lane, sampler, skew, trim-transfer and decision benches. The skew bench now slices at the ladder's trained code and takes the data skew from the two halves' eye centres, the trim-transfer bench is driven through the real splitter, and a decision bench measures how long each StrongARM takes after its clock.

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

The table gives the figures of the sign-off run of this release (`signoff run signoff/hardix.toml` on a clean clone, commit 736eca1, whose figures match those of commit c3b088e wherever both have them) against the specification's limits. Every transistor figure comes from a schematic simulation with junction areas and estimated wire loads; none comes from an extracted layout, because no block is drawn yet. Model figures come from the Python model built from that corner's block simulations, and the lane runs on the codes that the logic trained on those tables. Mismatch runs use 30 fixed seeds at typ.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | 0 (128) | lane, schematic |
| Inner eye height at the RX pad, both neighbours switching | at least 350 mV | 947.8 mV | 873.8 mV | 890.9 mV | 1020.4 mV | lane, schematic |
| Eye width at the RX pad | | 729.2 ps | 716.1 ps | 716.1 ps | 748.7 ps | lane, schematic |
| Model against transistors, eye height | at most 20 % | 1.6 % | 1.8 % | 2.1 % | 0.8 % | lane |
| Model against transistors, eye width | at most 20 % | 4.5 % | 6.4 % | 6.4 % | 0.9 % | lane |
| Energy per data bit, DBI and strobe path over 8 bits | at most 6 pJ/bit (typ) | 3.48 pJ/bit | 2.80 | 2.60 | 4.27 | lane, schematic |
| Trained strobe code, reference code (byte 0) | | 60, 16 | 34, 16 | 17, 14 | 77, 17 | logic on the model |
| Sampler clock against the transistor eye centre | | −18.8 ps | −33.8 ps | −58.2 ps | −2.0 ps | lane, schematic |
| Peak-distortion eye width, 16 bits, 1e-12 | at least 0.4 UI | 0.571 UI | 0.553 UI | 0.456 UI | 0.604 UI | model |
| Trained strobe to the nearer edge | at least 0.15 UI | 0.274 UI | 0.253 UI | 0.216 UI | 0.290 UI | model |
| Training time (stretch) | at most 40 µs | 32.7 µs | 27.7 µs | 24.2 µs | 38.7 µs | logic on the model |
| Eye width, dies 120 mV apart (up, down) | | 0.529, 0.549 UI | 0.519, 0.535 | 0.418, 0.475 | 0.583, 0.532 | model |
| Strobe drift with the compute die's supply | | −62 ps/10 mV | −79 | −80 | −43 | model |
| Margin after the retraining step | | 0.180 UI | 0.159 | 0.192 | 0.180 | model |
| Sampler offset after trim, worse half | at most 12 mV | 0.18 mV | 0.18 mV | 0.21 mV | 0.18 mV | sampler, schematic |
| Sampler offset after trim, 30 seeds, worst | at most 12 mV | 4.96 mV | | | | sampler, schematic |
| Sampler offset before trim, 30 seeds (stretch, reported) | | median 10.3 mV, worst 34.5 mV | | | | sampler, schematic |
| Largest trim step, pad-referred (project row) | at most 4 mV | 3.40 mV | 3.65 mV | 2.53 mV | 3.40 mV | sampler_trim, schematic |
| Trim range, raising and lowering (project rows) | at least 60 mV each | +92.5, −92.9 mV | +100.4, −100.7 | +69.5, −68.5 | +91.8, −92.5 | sampler_trim, schematic |
| Half-to-half skew, data plus strobe | at most 20 ps | 8.2 ps | 14.9 ps | 13.7 ps | 6.7 ps | skew, schematic |
| Half-to-half skew, 30 seeds | at most 20 ps | median 24.1 ps, worst 52.5 ps (not met) | | | | skew, schematic |
| Delay line smallest and largest step | at least 0, at most 50 ps | 15.1, 24.5 ps | 20.1, 48.2 ps | 20.7, 40.7 ps | 4.6, 17.3 ps | delay, schematic |
| Delay line range, code 0 to 127 | at least 833 ps | 2693 ps | 4164 ps | 3816 ps | 1784 ps | delay, schematic |
| vref back within 1 mV after nine lanes leave calibration (project row) | at most 193 ns | 50.8 ns | 62.1 ns | 56.3 ns | 35.2 ns | vref_exit, schematic |
| vref excursion and shift, nine lanes (reported) | | 41.2, 2.5 mV | 49.4, 3.5 mV | 29.8, 1.7 mV | 39.1, 2.2 mV | vref_exit, schematic |
| Logic bench failures (cases) | 0 (at least 7) | 0 (35) | | | | logic |
| Outputs unknown after reset | 0 | 0 | | | | logic, Icarus |

A run of 128 bits shows that the lane works at each corner. It proves no error rate, and ngspice's devices carry no noise in transient. The model's eye at 1e-12 is an estimate that assumes 5 ps rms random jitter on data and strobe, 30 ps peak deterministic jitter on the strobe, ±15 ps of per-bit skew, the 20 ps half-to-half skew limit and the sampler aperture and threshold items of the budget (`doc/model.rst`). The half-to-half skew under mismatch is not met: the strobe skew dominates it, as the review's DR-7 foresaw, and three designs of the strobe path (Hardix design failures, Section 11.6) brought the worst of 30 seeds from 72.2 ps to 52.5 ps, not under 20 ps. The per-byte skew trim that the review named as the fallback is not built, and worked from the 30-seed figures it would leave 19.1 ps at worst even if set exactly, because the data part is per lane. The delay line, swap and strobe receiver were made larger for matching, which about doubled the strobe path's energy. The logic's strobe code now puts the sampler clocks 2 ps to 58 ps before the transistor eye centre at the sampler inputs, against 35 ps to 111 ps before the model's strobe was timed from its drivers. At slow_cold most of that miss comes from the model's eye, built from step responses that the front end gives differently from data, and the rest from the logic's centring of the window in code (Hardix design failures, Section 10.18). These stand in `signoff/pending` with the other open items.

Figure 2 shows the eye at the RX pad from the release-1 run at typ.

![Eye at the RX pad, typ](doc/eye_rx_pad.png)

The review items and the runs that cover them are listed in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.

## 3 Capture cell layout

The capture cell is drawn by `layout/capture.tcl`, a Magic script that draws each leaf from its own script (`layout/capture_<leaf>.tcl`), places the instances and draws every wire by explicit coordinates. It holds both followers, the two stub buffers, both StrongARMs with their SR latches and the five latches of the retiming flip-flops (346 devices). The input amplifier with its dividers stays a schematic block ahead of it, in `spice/capture.spice`.

![Capture cell layout](doc/capture_layout.png)

The plan is mirror-symmetric about the vertical axis between the two halves (Figure 3). Both followers sit side by side at the axis in matched wells, and the amplifier's outputs enter from the bottom edge on Metal4. Sampler R and sampler F above them are mirror images, each StrongARM itself symmetric about its clock axis with its trim capacitors in compact arrays beside its integrating nodes. Each half's stub buffer sits over its sampler's clock pin, with the SR latch and the retiming latches toward the axis. The strobe trunk (clk on Metal5, clkb on Metal4) enters at the axis from the top edge and runs at right angles to the Metal3 data wires to both buffers at equal distance. The two follower wires of each half have equal length and four vias each, the sampler stubs are equal, and every latch stub has a twin of equal length in the other half, with open branches on the R half as long as those to the F half's third latch.

The cell measures 166.2 by 57.2 um (9480 um² by LVS) and carries 751 fF of wiring in its capacitance-only extraction. `make layout` builds it, and `signoff run signoff/capture.toml` checks it: zero DRC errors in the kit's KLayout deck, 346 devices and 31 ports matched by LVS. The table gives the extracted wiring capacitance of the critical nets (ground and coupling, leaves' own wiring included), from the sign-off run named in Section 2.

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

Each bench's runs in the sign-off run of commit 736eca1 are listed below with the wall time of one run on the 8-core machine while eight runs shared it. The lane and model benches also print the CPU time of each simulation they make. A fault reruns its row's bench at every corner.

| Bench | Runs in CI | Time a run | What it runs |
|---|---|---|---|
| `lane` | 4 | 18 to 20 min | model training steps (3.1 to 3.6 CPU min), then 150 UI of the transistor lane (15.0 to 16.7 CPU min) |
| `model` | 4, and 4 for the driver fault | 5.9 to 6.2 min | block simulations, model, logic on the tables, drift |
| `skew` | 4, and 30 seeds | 1.3 min a seed, 1.4 to 1.6 min a corner | strobe pad to both samplers, one transient from code 127 to code 0 |
| `delay` | 4 | 15.5 to 17.4 min | all 128 codes in one transient |
| `sampler` | 4, and 30 seeds | 0.4 to 0.7 min | calibration, then the residual from the pad |
| `sampler_trim` | 4, and 4 for the trim fault | 2.0 to 2.7 min | all 64 trim codes on four samplers, two thresholds a code |
| `delay_glitch` | 4 | 1.6 to 1.9 min | single-unit code steps with the strobe running |
| `deser_start`, `divider_step`, `channel`, `vref_exit` | 4 each | under 1.5 min | review runs DR-2, DR-12, DR-8, DR-11 |
| `tx`, `frontend` | 1 each | 4.6 and 6.6 min | release-1 block benches at typ |
| `logic` | 1, and 1 for the range-flag fault | 6 s (36 s with its build) | Verilator bench on the lane tables, Icarus reset test |
| unit tests | 1 | 2.6 CPU min | Tcl measures and the known-answer tests of every bench deck on stand-ins, channel, model and logic tests |

The whole of `.ci/run` took 309 CPU minutes of user time (50.1 minutes on 8 cores) on this run, against 334 for commit c3b088e and a target of about 150 CPU minutes, so it cannot finish inside CI's two hours on a 2-core machine. The lane, the delay bench and the model bench hold most of it. Nine tenths of their time is spent in the kit's transistor models, and the delay line holds 1024 of the lane's 2600 transistors, so even a line that cost nothing would leave about 160 CPU minutes (Hardix design failures, Section 11.8). Both are open items (`ci_cpu_budget`, `lane_cpu`), and the cuts that were tried are recorded in `doc/failures.rst`.

Longer runs are make targets outside CI: `make tables` remakes the lane tables, and `make crossed` runs the block benches at the crossed corners of `benches/crossed.toml`, whose figures are in `doc/design_review.rst` (Section 7).

## 5 Set-up and use

On a fresh machine of the project's kind, the first command installs the packages and runs the main job (every netlist built from its schematic, the logic and its harness built, then the lane at typ); the second runs the unit tests and the whole sign-off:

```
make setup all
make test
```

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice, xschem, Verilator, Icarus Verilog, Yosys, g++, Tcl with tcllib, and Python 3 with numpy and scipy, with the IHP SG13G2 PDK under `$PDK_ROOT`. `make setup` installs the Debian and Python packages and checks that the rest is present. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the list of open items in `signoff/pending`, which `make test` prints at its end. `make tables` remakes the lane tables in `tests/cases/tables/` from the model bench at every corner (about an hour), and `make plots` remakes the plots from the last lane run at typ.

## 6 Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted by `make netlist` |
| `spice/` | hand-written composites: flip-flops, toggle, serializer, transmitter, splitter, capture cell, delay line, strobe path, deserializer, receiver, byte load and lane |
| `channel/` | interposer RLGC model and its loss plot |
| `benches/` | ngspice testbenches, the model bench (`model.tcl`), the lane bench (`lane.tcl`) and the crossed-corner configuration (`crossed.toml`) |
| `model/` | peak-distortion model, lane tables and drift, in Python |
| `rtl/` | slice logic, its Verilator bench and table harness, the Icarus reset and gearbox tests |
| `lib/`, `tests/` | measurement code of the lane bench and its tcltest tests, the known-answer tests of every bench deck on behavioural stand-ins (`tests/deck_*.test`), the channel and model tests, test cases and planted faults |
| `scripts/` | netlist check, PRBS table generator, eye plot |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review, model, register map, failure notes and plots |
