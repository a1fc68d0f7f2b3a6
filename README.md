# Hardix

Hardix is the PHY data slice of a stacked-memory bus in the style of HBM, built in IHP SG13G2 1.2 V CMOS. It carries 16 DQ in two bytes at 1.2 Gb/s per pin across a 3 mm silicon interposer wire, from a transmitter on the memory die to a receiver on the compute die. Each byte has one DBI wire and a forwarded 600 MHz DDR strobe. Capture is half rate: one input stage drives two matched source-follower branches, the strobe reaches both StrongARM samplers through one trunk with equal stubs, and the rising-edge half retimes through a master-slave flip-flop while the falling-edge half retimes through a master-slave-master flip-flop, so both bits leave on the same clock edge.

This release is the lane on transistors at the typical corner. Every block of the data path is a transistor schematic, and a PRBS7 pattern is carried through pads and channel and compared with the pattern sent.

## 1 Block diagram

Figure 1 shows one lane: a victim DQ between two aggressors, with its byte's strobe pair, reference ladder, strobe path and byte toggle.

```
 memory die                                              compute die
 d[3:0] 300 MHz -> serializer (4:1, 2:1 selectors) -> driver -> pad == interposer == pad -> input_amp -+-> follower A -> strongarm R -> sr_latch -> ff_ms  -+
                                                                                                      |                                                     +-> 1:4 tree -> rx gearbox
 clk600 -> TX toggle -> clk300                                                                        +-> follower B -> strongarm F -> sr_latch -> ff_msm -+
 (1,0) -> selector -> driver -> pad == STB_P == pad -+                       vref_ladder -> input_amp (reference side)
 (0,1) -> selector -> driver -> pad == STB_N == pad -+-> input_amp -> strobe_receiver -> swap -> delay_line -> trunk -> stubs (clk, clkb) -> samplers, flip-flops
                                                                                                                    +-> byte toggle -> clk300 to the 1:4 trees
```

## 2 Results

The table gives the lane's figures against the specification's limits. Every figure comes from a schematic simulation with junction areas and estimated wire loads, in the sign-off run of this release (`signoff run signoff/hardix.toml`, bench `lane`, 128 bits compared a corner after one alignment search). None comes from an extracted layout, because no block is drawn yet. The lane carries the byte's other eight lanes on its shared nets, and its strobe code comes from a transistor-level search inside the bench; the sampler trim codes are at zero, because the nominal schematic has no mismatch.

| Figure | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| PRBS7 errors (bits compared) | 0 (at least 127) | 0 (128) | 0 (128) | 0 (128) | 0 (128) |
| Inner eye height at the RX pad, both neighbours switching | at least 350 mV | 948.0 mV | 872.1 mV | 890.2 mV | 1021.8 mV |
| Energy per bit, strobe path over 8 bits | at most 6 pJ/bit (typ) | 2.04 pJ/bit | 1.73 pJ/bit | 1.68 pJ/bit | 2.41 pJ/bit |
| Strobe code chosen | | 16 | 1 | 11 | 14 |

At typ the energy splits into 0.61 pJ/bit for the serializer and driver, 0.86 pJ/bit for the receiver, capture cell and 1:4 tree, and 0.57 pJ/bit for the strobe path, ladder and byte toggle over 8 bits. A run of 128 bits shows that the lane works at each corner. It proves no error rate, and ngspice's devices carry no noise in transient.

Figure 2 shows the eye at the RX pad from the typ run.

![Eye at the RX pad, typ](doc/eye_rx_pad.png)

The block benches of the design review and their figures are listed in `doc/design_review.rst`, Section 3.

## 3 Set-up and use

On a fresh machine of the project's kind, the first command installs the packages and runs the main job (every netlist built from its schematic, then the lane at typ); the second runs the unit tests and the whole sign-off:

```
make setup all
make test
```

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice, xschem, Icarus Verilog, Yosys, Tcl with tcllib, and Python 3 with numpy and scipy, with the IHP SG13G2 PDK under `$PDK_ROOT`. `make setup` installs the Debian and Python packages and checks that the rest is present. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the list of open items in `signoff/pending`, which `make test` prints at its end.

## 4 Contents

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, netlisted by `make netlist` |
| `spice/` | hand-written composites: flip-flops, toggle, serializer, transmitter, splitter, capture cell, delay line, strobe path, deserializer, receiver and lane |
| `channel/` | interposer RLGC model and its loss plot |
| `benches/` | ngspice testbenches and the lane bench (`lane.tcl`) |
| `lib/`, `tests/` | measurement code of the lane bench and its tcltest tests, the channel test |
| `rtl/` | RX and TX gearboxes with their Icarus testbench |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design review, failure notes and plots |
