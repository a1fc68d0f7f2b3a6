* ------------------------------------------------------------------
* splitter.spice  Input amplifier feeding two followers side by side
* ------------------------------------------------------------------
.subckt splitter inp inn cal outp_r outn_r outp_f outn_f vdd vss

xamp   inp inn cal amp_p amp_n vdd vss input_amp
xfol_a amp_p amp_n outp_r outn_r vdd vss follower
xfol_b amp_p amp_n outp_f outn_f vdd vss follower

* follower wires, 30 um to each sampler
cw_outp_r outp_r vss 6f
cw_outn_r outn_r vss 6f
cw_outp_f outp_f vss 6f
cw_outn_f outn_f vss 6f

.ends splitter
