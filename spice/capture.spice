* ------------------------------------------------------------------
* capture.spice  Splitter, strobe stubs, samplers and retiming
* ------------------------------------------------------------------
.subckt capture pad vref cal clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f vdd vss

* splitter
xsplit pad vref cal sp_r sn_r sp_f sn_f vdd vss splitter

* stubs from the trunk
* One buffer a half, placed at equal distance from the trunk, so both
* samplers and their retiming latches see the same clock edge.
xstub_r clk clkb ck_r ckb_r vdd vss clock_buffer
xstub_f clk clkb ck_f ckb_f vdd vss clock_buffer
cw_ck_r   ck_r  vss 4f
cw_ckb_r  ckb_r vss 4f
cw_ck_f   ck_f  vss 4f
cw_ckb_f  ckb_f vss 4f

* samplers
* Sampler F evaluates on the rising edge of clkb.
xsa_r sp_r sn_r ck_r  dp_r dn_r trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 vdd vss strongarm
xsa_f sp_f sn_f ckb_f dp_f dn_f trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vdd vss strongarm
cw_dp_r dp_r vss 1f
cw_dn_r dn_r vss 1f
cw_dp_f dp_f vss 1f
cw_dn_f dn_f vss 1f

* decision hold
xsr_r dp_r dn_r hold_r holdb_r vdd vss sr_latch
xsr_f dp_f dn_f hold_f holdb_f vdd vss sr_latch

* retiming
* The rising-edge half goes through ff_ms and the falling-edge half
* through ff_msm, so both leave on the same falling edge of clk.
xff_r hold_r r ck_r ckb_r rst vdd vss ff_ms
xff_f hold_f f ck_f ckb_f rst vdd vss ff_msm
.ends capture
