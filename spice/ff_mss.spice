* ------------------------------------------------------------------
* ff_mss.spice  Three-latch flip-flop, falling capture, rising update
* ------------------------------------------------------------------
.subckt ff_mss d q clk clkb rst vdd vss
xfirst  d  m1 clk  clkb rst vdd vss latch
xsecond m1 m2 clkb clk  rst vdd vss latch
xthird  m2 q  clk  clkb rst vdd vss latch
.ends ff_mss
