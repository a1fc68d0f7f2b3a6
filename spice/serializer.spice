* ------------------------------------------------------------------
* serializer.spice  4:1 tree of selectors with MS/MSS retiming
* ------------------------------------------------------------------
.subckt serializer d0 d1 d2 d3 clk600 clk600b rst y clk300 clk300b vdd vss

* 600 MHz to 300 MHz divider
* The toggle runs on clk600b, so clk300 and the 300 MHz streams change
* just after a falling edge of clk600 and are captured by the 600 MHz
* retimers on the next one. Clocked on the rising edge, the streams
* reach those retimers less than 300 ps before capture at slow_hot,
* which lost bits.
xtoggle  clk600b clk600 rst clk300 clk300b vdd vss toggle
cw_clk300  clk300  vss 10f
cw_clk300b clk300b vss 10f

* 300 MHz stage
* Both retimers capture on the falling edge of clk300. The even selector
* sends d0 while clk300 is high and d2 while it is low, the odd one d1
* and d3, so the 600 MHz stage interleaves them as d0 d1 d2 d3.
xms0     d0 a0 clk300 clk300b rst vdd vss ff_ms
xmss2    d2 b0 clk300 clk300b rst vdd vss ff_mss
xseleven a0 b0 even clk300 clk300b vdd vss selector

xms1     d1 a1 clk300 clk300b rst vdd vss ff_ms
xmss3    d3 b1 clk300 clk300b rst vdd vss ff_mss
xselodd  a1 b1 odd clk300 clk300b vdd vss selector

* 600 MHz stage
xmseven  even a2 clk600 clk600b rst vdd vss ff_ms
xmssodd  odd  b2 clk600 clk600b rst vdd vss ff_mss
xselout  a2 b2 y clk600 clk600b vdd vss selector
.ends serializer
