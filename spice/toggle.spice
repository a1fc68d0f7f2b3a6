* ------------------------------------------------------------------
* toggle.spice  Divide-by-two with synchronous reset release
* ------------------------------------------------------------------
.subckt toggle clk clkb rst_in q qb vdd vss

* reset retiming
* The release is taken on a falling edge of clk, so the first rising
* edge after it always sets q.
xsync    rst_in rst clk clkb vss vdd vss ff_ms

* divider core
xmaster  qbi m   clkb clk  rst vdd vss latch
xslave   m   qi  clk  clkb rst vdd vss latch
xslaveb  mb  qbi clk  clkb vss vdd vss latch

* A transparent latch with d high is a NOR of its own xb (low) and rst,
* so it serves as the inverter ahead of the qb slave.
xinvert  vdd mb  vdd  vss  m   vdd vss latch

* output buffers
* A selector with a high and b low copies its clk pin. Both outputs
* pass through the same cell, so q and qb keep matched edges.
xbufq    vdd vss q  qi  qbi vdd vss selector
xbufqb   vdd vss qb qbi qi  vdd vss selector
.ends toggle
