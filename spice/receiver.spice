* ------------------------------------------------------------------
* receiver.spice  One DQ receiver: pad, capture cell and 1:4 tree
* ------------------------------------------------------------------
.subckt receiver pad vref cal clk clkb clk300 clk300b rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ q0 q1 q2 q3 vdd vss

xesd pad vdd vss pad_esd

xcap pad vref cal clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f vdd vss capture

* retimed halves to the 1:4 tree
* 20 um from the capture cell to the tree
cw_r r vss 4f
cw_f f vss 4f
xdes r f clk300 clk300b rst q0 q1 q2 q3 vdd vss deserializer
.ends receiver
