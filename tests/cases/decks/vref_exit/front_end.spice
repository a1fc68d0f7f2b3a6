* ------------------------------------------------------------------
* front_end.spice  First-order reference and switched divider loads
* ------------------------------------------------------------------

* ladder: an ideal tap behind a resistor and its decoupling
.subckt vref_ladder c4 c3 c2 c1 c0 vref vdd vss
vtap tap vss {tap_level}
rout tap vref {ladder_r}
cdec vref vss {ladder_c}
.ends vref_ladder

* driver: the far end's static level
.subckt driver in pad vdd vss
epad pad vss in vss 1
.ends driver

.subckt pad_esd pad vdd vss
.ends pad_esd

.subckt pad_plate pad
cplate pad 0 100f
.ends pad_plate

* register output: inverts its input, or sticks at vdd when
* line_stuck is 1
.subckt source_inverter in out vdd vss
bout out vss v = {line_stuck} ? v(vdd, vss) : v(vdd, vss) - v(in, vss)
.ends source_inverter

* front end: draws load_low from vref in calibration when the pad is
* low and load_high when it is high
.subckt splitter inp inn cal outp_r outn_r outp_f outn_f vdd vss
bload inn vss i = v(cal, vss) / v(vdd, vss) * (v(inp, vss) > v(vdd, vss) / 2 ? {load_high} : {load_low})
rr outp_r vss 1k
rn outn_r vss 1k
rf outp_f vss 1k
rg outn_f vss 1k
.ends splitter
