* ------------------------------------------------------------------
* ff_msm.spice  Three-latch flip-flop, rising capture, falling update
* ------------------------------------------------------------------
.subckt ff_msm d q clk clkb rst vdd vss
xfirst  d  m1 clkb clk  rst vdd vss latch
xsecond m1 m2 clk  clkb rst vdd vss latch
xthird  m2 q  clkb clk  rst vdd vss latch
.ends ff_msm
