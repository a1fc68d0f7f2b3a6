* ------------------------------------------------------------------
* interposer.spice  Lumped RLC stand-in for the interposer
* ------------------------------------------------------------------
* The test sets ch_r, ch_l, ch_c, ch_plate, ch_esd_vdd and ch_esd_vss.
* Each line is one series R and L into a shunt C at its far pad, so the
* victim's transfer is 1/(1 - w^2 L C + j w R C) with C the line's
* own capacitance plus the far pad's.

.subckt wire_stand_in near far
r1 near mid {ch_r}
l1 mid  far {ch_l}
c1 far  0   {ch_c}
.ends wire_stand_in

.subckt interposer_dq na nv nb fa fv fb
xa na fa wire_stand_in
xv nv fv wire_stand_in
xb nb fb wire_stand_in
.ends interposer_dq

.subckt pad_plate pad
c0 pad 0 {ch_plate}
.ends pad_plate

* junction capacitance of the two diodes, fixed
.subckt pad_esd pad vdd vss
cup   pad vdd {ch_esd_vdd}
cdown pad vss {ch_esd_vss}
.ends pad_esd
