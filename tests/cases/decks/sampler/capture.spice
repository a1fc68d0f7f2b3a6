* ------------------------------------------------------------------
* capture.spice  Capture cell of two behavioural samplers
* ------------------------------------------------------------------
* Needs leaves.spice. The test sets cap_offset_r, cap_step_r,
* cap_offset_f, cap_step_f, cap_stuck_r, cap_stopped_f, cap_dead_r and
* the four cap_lag_ parameters.
* Both samplers see v(pad, vref) at unit gain, or 0 in calibration, so
* their thresholds are pad-referred.

.subckt capture pad vref cal clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f vdd vss

* input
bin   sp vss v = (1 - hi(v(cal, vss) - v(vdd, vss) / 2)) * v(pad, vref)

* sampler inputs as the deck probes them, R's held at 0 with cap_dead_r
bsp_r sp_r vss v = (1 - {cap_dead_r}) * v(sp, vss)
vsn_r sn_r vss 0
bsp_f sp_f vss v = v(sp, vss)
vsn_f sn_f vss 0

* stubs, F's input held low when its clock is stopped
bstop clkb_f_in vss v = (1 - {cap_stopped_f}) * v(clkb, vss)
xstub_r clk clkb      ck_r ckb_r vdd vss clock_buffer
xstub_f clk clkb_f_in ck_f ckb_f vdd vss clock_buffer

* samplers
xsa_r sp vss ck_r  dp_r dn_r trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 vdd vss strongarm
+ offset={cap_offset_r} step={cap_step_r} sign_zero=0 raise_jump=0 lower_jump=0 hysteresis=0 stuck_high={cap_stuck_r}
+ lag_rise={cap_lag_rise_r} lag_fall={cap_lag_fall_r}
xsa_f sp vss ckb_f dp_f dn_f trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 vdd vss strongarm
+ offset={cap_offset_f} step={cap_step_f} sign_zero=0 raise_jump=0 lower_jump=0 hysteresis=0 stuck_high=0
+ lag_rise={cap_lag_rise_f} lag_fall={cap_lag_fall_f}

* decision hold and outputs
xsr_r dp_r dn_r hold_r holdb_r vdd vss sr_latch
xsr_f dp_f dn_f hold_f holdb_f vdd vss sr_latch
br r vss v = v(hold_r, vss)
bf f vss v = v(hold_f, vss)
.ends capture
