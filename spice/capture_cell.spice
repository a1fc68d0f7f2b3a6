* ------------------------------------------------------------------
* capture_cell.spice  Drawn capture cell, from the amplifier outputs
* ------------------------------------------------------------------
* The follower outputs, stub outputs and hold nodes are ports as well,
* so that the testbenches' probes and initial conditions still reach
* them through the composite when the extracted cell is simulated.
.subckt capture_cell amp_p amp_n clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f sp_r sn_r sp_f sn_f ck_r ckb_r ck_f ckb_f hold_r hold_f vdd vss

* followers, side by side
xfol_r amp_p amp_n sp_r sn_r vdd vss capture_follower
xfol_f amp_p amp_n sp_f sn_f vdd vss capture_follower

* stub buffers, one a half
xstub_r clk clkb ck_r ckb_r vdd vss capture_clock_buffer
xstub_f clk clkb ck_f ckb_f vdd vss capture_clock_buffer

* samplers; sampler F evaluates on the rising edge of clkb
xsa_r sp_r sn_r ck_r  dp_r dn_r trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 vdd vss
+ capture_strongarm
xsa_f sp_f sn_f ckb_f dp_f dn_f trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vdd vss
+ capture_strongarm

* decision hold
xsr_r dp_r dn_r hold_r holdb_r vdd vss capture_sr_latch
xsr_f dp_f dn_f hold_f holdb_f vdd vss capture_sr_latch

* retiming: two latches on the R half, three on the F half
xff_r_master hold_r m_r   ck_r  ckb_r rst vdd vss capture_latch
xff_r_slave  m_r    r     ckb_r ck_r  rst vdd vss capture_latch
xff_f_first  hold_f m1_f  ckb_f ck_f  rst vdd vss capture_latch
xff_f_second m1_f   m2_f  ck_f  ckb_f rst vdd vss capture_latch
xff_f_third  m2_f   f     ckb_f ck_f  rst vdd vss capture_latch
.ends capture_cell
