* ------------------------------------------------------------------
* driver.spice  Stand-ins for the selector, driver and pad ESD
* ------------------------------------------------------------------
* The test sets every sel_, drv_ and esd_ parameter below.

* passes a while clk is high and b while it is low, its high level
* at sel_high and its low level at sel_low of the supply
.subckt selector a b y clk clkb vdd vss
bpick pick vss v = v(clk,vss) > v(vdd,vss)/2 ? v(a,vss) : v(b,vss)
by    y    vss v = (v(pick,vss) > v(vdd,vss)/2 ? sel_high : sel_low) * v(vdd,vss)
.ends selector

* drv_r_up to vdd with the input high, drv_r_down to vss with it low;
* drv_invert swaps the states
.subckt driver in pad vdd vss
bhigh high vss v = (v(in,vss) > v(vdd,vss)/2 ? 1 : 0) * (1 - drv_invert) + (v(in,vss) > v(vdd,vss)/2 ? 0 : 1) * drv_invert
bup   vdd pad i = v(high,vss) * v(vdd,pad)/drv_r_up
bdown pad vss i = (1 - v(high,vss)) * v(pad,vss)/drv_r_down
.ends driver

* a fixed leakage into the pad, which the figure must not count
.subckt pad_esd pad vdd vss
bleak vdd pad i = esd_leak
.ends pad_esd
