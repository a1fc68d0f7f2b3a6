# Hardix

Hardix is the PHY data slice of a stacked-memory bus in the style of HBM, built in IHP SG13G2 1.2 V CMOS. It carries 16 DQ in two bytes at 1.2 Gb/s per pin across a 3 mm silicon interposer wire, from a transmitter on the memory die to a receiver on the compute die. Each byte has one DBI wire and a forwarded 600 MHz DDR strobe. Capture is half rate: one input stage drives two matched source-follower branches, the strobe reaches both StrongARM samplers through one trunk with equal stubs, and the rising-edge half retimes through a master-slave flip-flop while the falling-edge half retimes through a master-slave-master flip-flop, so both bits leave on the same clock edge.

This release adds the slice logic and the model, and runs every block at every corner. At each corner the model bench simulates the blocks on transistors, builds the peak-distortion model and the lane tables from them, and trains the real logic (SystemVerilog under Verilator) on those tables. The lane bench then runs the transistor lane with exactly the swap, strobe, reference and trim codes that the logic found, with no transistor-level search, and compares the model's eye with the transistors'.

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

The table gives the figures of the sign-off run of this release (`signoff run signoff/hardix.toml` on a clean clone, commit 0b7aaa7) against the specification's limits. Every transistor figure comes from a schematic simulation with junction areas and estimated wire loads; none comes from an extracted layout, because no block is drawn yet. Model figures come from the Python model built from that corner's block simulations, and the lane runs on the codes that the logic trained on those tables. Mismatch runs use 30 fixed seeds at typ.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | 0 (128) | lane, schematic |
| Inner eye height at the RX pad, both neighbours switching | at least 350 mV | 950.4 mV | 872.7 mV | 892.8 mV | 1022.6 mV | lane, schematic |
| Eye width at the RX pad | | 735.7 ps | 716.1 ps | 716.1 ps | 748.7 ps | lane, schematic |
| Model against transistors, eye height | at most 20 % | 1.5 % | 2.2 % | 2.1 % | 1.4 % | lane |
| Model against transistors, eye width | at most 20 % | 3.5 % | 6.4 % | 7.3 % | 1.7 % | lane |
| Energy per data bit, DBI and strobe path over 8 bits | at most 6 pJ/bit (typ) | 2.72 pJ/bit | 2.24 | 2.19 | 3.34 | lane, schematic |
| Trained strobe code, reference code (byte 0) | | 54, 15 | 27, 15 | 37, 13 | 72, 16 | logic on the model |
| Sampler clock against the transistor eye centre | | −60.6 ps | −99.3 ps | −110.8 ps | −35.2 ps | lane, schematic |
| Peak-distortion eye width, 16 bits, 1e-12 | at least 0.4 UI | 0.557 UI | 0.541 UI | 0.459 UI | 0.596 UI | model |
| Trained strobe to the nearer edge | at least 0.15 UI | 0.266 UI | 0.256 UI | 0.203 UI | 0.279 UI | model |
| Training time (stretch) | at most 40 µs | 33.1 µs | 28.4 µs | 28.9 µs | 37.0 µs | logic on the model |
| Eye width, dies 120 mV apart (up, down) | | 0.540, 0.547 UI | 0.512, 0.537 | 0.413, 0.468 | 0.584, 0.530 | model |
| Strobe drift with the compute die's supply | | −64 ps/10 mV | −81 | −108 | −44 | model |
| Margin after the retraining step | | 0.170 UI | 0.166 | 0.183 | 0.162 | model |
| Sampler offset after trim, worse half | at most 12 mV | 0.15 mV | 0.15 mV | 0.14 mV | 0.15 mV | sampler, schematic |
| Sampler offset after trim, 30 seeds, worst | at most 12 mV | 2.91 mV | | | | sampler, schematic |
| Sampler offset before trim, 30 seeds (stretch, reported) | | median 10.4 mV, worst 33.4 mV | | | | sampler, schematic |
| Largest trim step, pad-referred (project row) | at most 4 mV | 5.8 mV | 6.6 mV | 4.7 mV | 5.7 mV (not met) | sampler_trim, schematic |
| Trim range, raising and lowering (project rows) | at least 60 mV each | +105.4, −83.2 mV | +115.6, −92.0 | +77.3, −61.9 | +104.5, −83.0 | sampler_trim, schematic |
| Half-to-half skew, data plus strobe | at most 20 ps | 5.4 ps | 14.3 ps | 13.0 ps | 9.1 ps | skew, schematic |
| Half-to-half skew, 30 seeds | at most 20 ps | median 29.2 ps, worst 72.2 ps (not met) | | | | skew, schematic |
| Delay line smallest and largest step | at least 0, at most 50 ps | 16.6, 24.8 ps | 22.2, 49.7 ps | 22.3, 43.9 ps | 7.3, 16.6 ps | delay, schematic |
| Delay line range, code 0 to 127 | at least 833 ps | 2715 ps | 4170 ps | 3907 ps | 1797 ps | delay, schematic |
| Logic bench failures (cases) | 0 (at least 7) | 0 (34) | | | | logic |
| Outputs unknown after reset | 0 | 0 | | | | logic, Icarus |

A run of 128 bits shows that the lane works at each corner. It proves no error rate, and ngspice's devices carry no noise in transient. The model's eye at 1e-12 is an estimate that assumes 5 ps rms random jitter on data and strobe, 30 ps peak deterministic jitter on the strobe, ±15 ps of per-bit skew, the 20 ps half-to-half skew limit and the sampler aperture and threshold items of the budget (`doc/model.rst`). The half-to-half skew under mismatch is not met: the strobe skew from the two delay chains dominates it, as the review's DR-7 foresaw, and the per-byte skew trim that the review named as the fallback is not built. The logic's strobe code puts the sampler clocks 35 ps to 111 ps before the transistor eye centre at the sampler inputs, which the model's own margin does not see. The trim-transfer bench reads steps over the 4 mV project limit, while the whole front end in the `frontend` bench reads 3.2 mV at typ, so that bench's feed is suspect. These stand in `signoff/pending` with the other open items.

Figure 2 shows the eye at the RX pad from the release-1 run at typ.

![Eye at the RX pad, typ](doc/eye_rx_pad.png)

The review items and the runs that cover them are listed in `doc/design_review.rst`, and the design failures met on the way in `doc/failures.rst`.

## 3 Runs and their cost

Each bench's runs in that sign-off run are listed below with the wall time of one run on the 8-core machine while the other benches ran beside it, which is close to its CPU time. A fault reruns its row's bench at every corner.

| Bench | Runs in CI | Time a run | What it runs |
|---|---|---|---|
| `lane` | 4 | 22 to 26 min | model training steps (about 3.5 min), then 150 UI of the transistor lane |
| `model` | 4, and 4 for the driver fault | 6 to 6.5 min | block simulations, model, logic on the tables, drift |
| `skew` | 4, and 30 seeds | 2.4 to 2.8 min, seeds about 2.2 min | strobe pad to both samplers at codes 0 and 127 |
| `delay` | 4 | 14.4 to 14.9 min | all 128 codes in one transient |
| `sampler` | 4, and 30 seeds | 0.5 to 0.7 min | calibration, then the residual from the pad |
| `sampler_trim` | 4, and 4 for the trim fault | 3.2 to 4.7 min | all 64 trim codes on four samplers |
| `delay_glitch` | 4 | 1.6 to 1.9 min | single-unit code steps with the strobe running |
| `deser_start`, `divider_step`, `channel` | 4 each | under 2.5 min | review runs DR-2, DR-12, DR-8 |
| `tx`, `frontend` | 1 each | 3.7 and 16 min | release-1 block benches at typ; `frontend` bisects the trim of both halves at many codes |
| `logic` | 1, and 1 for the range-flag fault | 6 s (36 s with its build) | Verilator bench on the lane tables, Icarus reset test |

The whole of `.ci/run` took 361 CPU minutes (61 minutes on 8 cores) of user time on this run, against a target of about 150 CPU minutes, so it cannot finish inside CI's two hours on a 2-core machine. The lane alone is over its 15 CPU minute target. Both are open items (`ci_cpu_budget`, `lane_cpu`).

## 4 Set-up and use

On a fresh machine of the project's kind, the first command installs the packages and runs the main job (every netlist built from its schematic, the logic and its harness built, then the lane at typ); the second runs the unit tests and the whole sign-off:

```
make setup all
make test
```

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice, xschem, Verilator, Icarus Verilog, Yosys, g++, Tcl with tcllib, and Python 3 with numpy and scipy, with the IHP SG13G2 PDK under `$PDK_ROOT`. `make setup` installs the Debian and Python packages and checks that the rest is present. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the list of open items in `signoff/pending`, which `make test` prints at its end. `make tables` remakes the lane tables in `tests/cases/tables/` from the model bench at every corner (about an hour), and `make plots` remakes the plots from the last lane run at typ.

## 5 Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted by `make netlist` |
| `spice/` | hand-written composites: flip-flops, toggle, serializer, transmitter, splitter, capture cell, delay line, strobe path, deserializer, receiver, byte load and lane |
| `channel/` | interposer RLGC model and its loss plot |
| `benches/` | ngspice testbenches, the model bench (`model.tcl`) and the lane bench (`lane.tcl`) |
| `model/` | peak-distortion model, lane tables and drift, in Python |
| `rtl/` | slice logic, its Verilator bench and table harness, the Icarus reset and gearbox tests |
| `lib/`, `tests/` | measurement code of the lane bench and its tcltest tests, the channel and model tests, test cases and planted faults |
| `scripts/` | netlist check, PRBS table generator, eye plot |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review, model, register map, failure notes and plots |
