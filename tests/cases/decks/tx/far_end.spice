* ------------------------------------------------------------------
* far_end.spice  Linear stand-ins for the channel and far-end loads
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Interposer
* ------------------------------------------------------------------
* Each wire is its 549 ohm in one piece between two 150 fF pads, with
* 0.6 pF of wire split over its ends.
.subckt wire_stand_in near far
cnear near 0   450f
rwire near far 549
cfar  far  0   450f
.ends wire_stand_in

.subckt interposer_dq na nv nb fa fv fb
xa na fa wire_stand_in
xv nv fv wire_stand_in
xb nb fb wire_stand_in
.ends interposer_dq

.subckt interposer_strobe np nn fp fn
xp np fp wire_stand_in
xn nn fn wire_stand_in
.ends interposer_strobe

* ------------------------------------------------------------------
* Pads and receiver inputs
* ------------------------------------------------------------------
* diode junctions as fixed capacitors
.subckt pad_esd pad vdd vss
cup   pad vdd 26f
cdown pad vss 26f
.ends pad_esd

* divider input, the compensated leg as a capacitor and a resistor
.subckt input_amp inp inn cal outp outn vdd vss
cinp  inp  vss 72f
rinp  inp  vss 76k
cinn  inn  vss 72f
rinn  inn  vss 76k
routp outp vss 10k
routn outn vss 10k
.ends input_amp

* reference at half supply
.subckt vref_ladder c4 c3 c2 c1 c0 vref vdd vss
rup   vdd  vref 5k
rdown vref vss  5k
cdec  vref vss  1p
.ends vref_ladder
