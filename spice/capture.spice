* ------------------------------------------------------------------
* capture.spice  Input amplifier ahead of the drawn capture cell
* ------------------------------------------------------------------
.subckt capture pad vref cal clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f vdd vss

* input amplifier, a schematic block
xamp pad vref cal amp_p amp_n vdd vss input_amp

* drawn cell: followers, stub buffers, samplers and retiming
* Its inner nets are brought out under their old names, for probes.
xcell amp_p amp_n clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f sp_r sn_r sp_f sn_f ck_r ckb_r ck_f ckb_f hold_r hold_f vdd vss
+ capture_cell
.ends capture
