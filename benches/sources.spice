* ------------------------------------------------------------------
* sources.spice  Bench drivers that give sources real edges
* ------------------------------------------------------------------

* data source inverter
* Sized like a small gearbox output stage, so the block under test sees
* a CMOS source impedance (about 2 kohm up, 2 kohm down) and a real edge.
.subckt source_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
.ends source_inverter

* clock source
* Two stages, the second four times the first, as a local clock buffer.
.subckt source_clock in out vdd vss
xp1 mid in  vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
xn1 mid in  vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
xp2 out mid vdd vdd sg13_lv_pmos w=8u   l=0.13u ng=2 m=1
xn2 out mid vss vss sg13_lv_nmos w=4u   l=0.13u ng=2 m=1
.ends source_clock
