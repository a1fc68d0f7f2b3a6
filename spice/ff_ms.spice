* ------------------------------------------------------------------
* ff_ms.spice  Master-slave flip-flop, updates on falling clk
* ------------------------------------------------------------------
.subckt ff_ms d q clk clkb rst vdd vss
xmaster d  m clk  clkb rst vdd vss latch
xslave  m  q clkb clk  rst vdd vss latch
.ends ff_ms
