* ------------------------------------------------------------------
* capture.spice  Capture cell of behavioural samplers for trim tests
* ------------------------------------------------------------------
* Needs leaves.spice, spice/splitter.spice, spice/ff_ms.spice and
* spice/ff_msm.spice. The test sets
* sa_offset_r, sa_step_r, sa_raise_jump_r, sa_lower_jump_r and their
* _f twins, sa_stopped_f and sa_pad_load (a resistor from the pad to
* ground); the other sa_ parameters are shared by both samplers.

.subckt capture pad vref cal clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f vdd vss

* The deck's clock edges are smooth and its stops set no breakpoints,
* so nothing would hold the transient's step short at the edges where
* the behavioural samplers take their 35 ps windows. A pulse source on
* the deck's clock timing (edges at 0.1 ns and every half period of
* 1.6667 ns) sets breakpoints there instead, as the deck's pulse
* sources did before.
vedges edges vss pulse(0 1 0.1n 50p 50p 783.35p 1.6667n)
redges edges vss 1meg

* splitter and stubs, F's input held low when its clock is stopped
rload  pad vss {sa_pad_load}
xsplit pad vref cal sp_r sn_r sp_f sn_f vdd vss splitter
bstop clkb_f_in vss v = (1 - sa_stopped_f) * v(clkb, vss)
xstub_r clk clkb      ck_r ckb_r vdd vss clock_buffer
xstub_f clk clkb_f_in ck_f ckb_f vdd vss clock_buffer

* samplers
xsa_r sp_r sn_r ck_r  dp_r dn_r trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 vdd vss strongarm
+ offset={sa_offset_r} step={sa_step_r} raise_jump={sa_raise_jump_r} lower_jump={sa_lower_jump_r}
xsa_f sp_f sn_f ckb_f dp_f dn_f trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vdd vss strongarm
+ offset={sa_offset_f} step={sa_step_f} raise_jump={sa_raise_jump_f} lower_jump={sa_lower_jump_f}

* decision hold and retiming
xsr_r dp_r dn_r hold_r holdb_r vdd vss sr_latch
xsr_f dp_f dn_f hold_f holdb_f vdd vss sr_latch
xff_r hold_r r ck_r ckb_r rst vdd vss ff_ms
xff_f hold_f f ck_f ckb_f rst vdd vss ff_msm
.ends capture

* D latch, transparent while clk is high; rst is not modelled
.subckt latch d q clk clkb rst vdd vss
bq vss q I = 1m * hi(v(clk, vss) - v(vdd, vss) / 2)
+            * (v(vdd, vss) * hi(v(d, vss) - v(vdd, vss) / 2) - v(q, vss))
cq q vss 1f
rq q vss 1T
.ends latch
