* ------------------------------------------------------------------
* interposer.spice  Coupled RLGC model of the 3 mm interposer
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Line constants
* ------------------------------------------------------------------
* Every element is a plain R, L or C with no temperature coefficient, so
* the wire is the same at every corner. Only the kit diodes in pad_esd
* move the loss over corners.

* geometry
.param ch_length    = 3           $ mm, die edge to die edge
.param ch_sections  = 30          $ 3 blocks of 10, fixed by the hierarchy below
.param ch_segment   = {ch_length/ch_sections}    $ mm in one section

* per millimetre
.param ch_r         = 183.1       $ ohm/mm at DC, fitted to -2.0 dB at 600 MHz
.param ch_l         = 0.4n        $ H/mm
.param ch_cg        = 0.14p       $ F/mm to ground, held at 600 MHz
.param ch_cc        = 0.03p       $ F/mm to each neighbour

* skin branches
.param ch_two_pi    = 6.2831853
.param ch_skin1     = 0.10        $ share of R' added above ch_fskin1
.param ch_skin2     = 0.25        $ share of R' added above ch_fskin2
.param ch_fskin1    = 5g          $ Hz
.param ch_fskin2    = 20g         $ Hz

* dielectric branches
* Two Debye branches a decade apart give a loss tangent of 0.008 to 0.010
* from 0.6 to 20 GHz. They add capacitance below their corners, so the
* plain capacitor is reduced to hold ch_cg at 600 MHz.
.param ch_diel      = 0.0167      $ share of C' in each branch
.param ch_fdiel1    = 1g          $ Hz
.param ch_fdiel2    = 10g         $ Hz
.param ch_diel_hold = {1/(1+(600meg/ch_fdiel1)**2) + 1/(1+(600meg/ch_fdiel2)**2)}

* pads
* The plate tops the pad_esd diodes up to the pad total. The diodes give
* 51.8 fF at VDD/2 in the channel bench at typ (esd_ff, ac at 600 MHz,
* tt, 1.20 V, 25 C). The same bench gives 54.6 fF at slow_hot and
* 49.1 fF at fast_cold.
.param ch_pad       = 150f        $ F, pad and microbump at VDD/2
.param ch_esd       = 51.8f       $ F, pad_esd at VDD/2, typ
.param ch_plate     = {ch_pad-ch_esd}             $ F, 98.2 fF

* ------------------------------------------------------------------
* One conductor, one section
* ------------------------------------------------------------------
* T section with the DC resistance split around the shunt node, which
* keeps the RC ladder accurate at 30 sections. L' and the skin branches
* are under 2 % of the arm at 600 MHz and sit in the second half only,
* to save nodes in the lane deck. Each skin branch is an L that shorts
* its R below the branch corner.
.subckt wire_section in mid out
r1  in   mid {ch_r*ch_segment/2}
r2  mid  n1  {ch_r*ch_segment/2}
l0  n1   n2  {ch_l*ch_segment}
rs1 n2   n3  {ch_skin1*ch_r*ch_segment}
ls1 n2   n3  {ch_skin1*ch_r*ch_segment/(ch_two_pi*ch_fskin1)}
rs2 n3   out {ch_skin2*ch_r*ch_segment}
ls2 n3   out {ch_skin2*ch_r*ch_segment/(ch_two_pi*ch_fskin2)}

* shunt to ground
c0  mid  0   {ch_cg*ch_segment*(1-ch_diel*ch_diel_hold)}
cd1 mid  d1  {ch_diel*ch_cg*ch_segment}
rd1 d1   0   {1/(ch_two_pi*ch_fdiel1*ch_diel*ch_cg*ch_segment)}
cd2 mid  d2  {ch_diel*ch_cg*ch_segment}
rd2 d2   0   {1/(ch_two_pi*ch_fdiel2*ch_diel*ch_cg*ch_segment)}
.ends wire_section

* pad plate at one end
.subckt pad_plate pad
c0  pad 0 {ch_plate}
.ends pad_plate

* ------------------------------------------------------------------
* DQ bundle: aggressor a, victim v, aggressor b
* ------------------------------------------------------------------
* The outer neighbours of a and b are quiet wires of the byte, so their
* coupling goes to ground and all three lines carry the same total
* capacitance.
.subckt dq_section ai vi bi ao vo bo
xa  ai am ao wire_section
xv  vi vm vo wire_section
xb  bi bm bo wire_section
cav am vm {ch_cc*ch_segment}
cvb vm bm {ch_cc*ch_segment}
caq am 0  {ch_cc*ch_segment}
cbq bm 0  {ch_cc*ch_segment}
.ends dq_section

* one millimetre
.subckt dq_block ai vi bi ao vo bo
x1  ai vi bi a1 v1 b1 dq_section
x2  a1 v1 b1 a2 v2 b2 dq_section
x3  a2 v2 b2 a3 v3 b3 dq_section
x4  a3 v3 b3 a4 v4 b4 dq_section
x5  a4 v4 b4 a5 v5 b5 dq_section
x6  a5 v5 b5 a6 v6 b6 dq_section
x7  a6 v6 b6 a7 v7 b7 dq_section
x8  a7 v7 b7 a8 v8 b8 dq_section
x9  a8 v8 b8 a9 v9 b9 dq_section
x10 a9 v9 b9 ao vo bo dq_section
.ends dq_block

* three millimetres
.subckt dq_line ai vi bi ao vo bo
x1 ai vi bi a1 v1 b1 dq_block
x2 a1 v1 b1 a2 v2 b2 dq_block
x3 a2 v2 b2 ao vo bo dq_block
.ends dq_line

.subckt interposer_dq na nv nb fa fv fb
xline na nv nb fa fv fb dq_line
xpna  na pad_plate
xpnv  nv pad_plate
xpnb  nb pad_plate
xpfa  fa pad_plate
xpfv  fv pad_plate
xpfb  fb pad_plate
.ends interposer_dq

* ------------------------------------------------------------------
* Strobe pair: STB_P, STB_N between two VSS shields
* ------------------------------------------------------------------
* The shields are tied to the ground grid at both dies and are taken as
* ground, so each strobe line carries the same total capacitance as the
* DQ victim.
.subckt strobe_section pin nin pout nout
xp  pin pm pout wire_section
xn  nin nm nout wire_section
cpn pm nm {ch_cc*ch_segment}
cps pm 0  {ch_cc*ch_segment}
cns nm 0  {ch_cc*ch_segment}
.ends strobe_section

* one millimetre
.subckt strobe_block pin nin pout nout
x1  pin nin p1 n1 strobe_section
x2  p1 n1 p2 n2 strobe_section
x3  p2 n2 p3 n3 strobe_section
x4  p3 n3 p4 n4 strobe_section
x5  p4 n4 p5 n5 strobe_section
x6  p5 n5 p6 n6 strobe_section
x7  p6 n6 p7 n7 strobe_section
x8  p7 n7 p8 n8 strobe_section
x9  p8 n8 p9 n9 strobe_section
x10 p9 n9 pout nout strobe_section
.ends strobe_block

* three millimetres
.subckt strobe_line pin nin pout nout
x1 pin nin p1 n1 strobe_block
x2 p1 n1 p2 n2 strobe_block
x3 p2 n2 pout nout strobe_block
.ends strobe_line

.subckt interposer_strobe np nn fp fn
xline np nn fp fn strobe_line
xpnp  np pad_plate
xpnn  nn pad_plate
xpfp  fp pad_plate
xpfn  fn pad_plate
.ends interposer_strobe
