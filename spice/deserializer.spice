* ------------------------------------------------------------------
* deserializer.spice  1:4 tree of MS and MSM flip-flops
* ------------------------------------------------------------------
.subckt deserializer r f clk300 clk300b rst q0 q1 q2 q3 vdd vss

* bit order
* r and f change together on each falling edge of the strobe clk, f with
* the earlier serial bit (sampled on the rising edge of clkb) and r with
* the later one. The ff_msm pair captures one r/f pair on the rising edge
* of clk300 and the ff_ms pair captures the next on its falling edge.
* All four outputs change on the falling edge of clk300, the serial
* order is q0 q1 q2 q3 (q0 earliest).
*
*   q0  ff_msm on f   serial bit 4n
*   q1  ff_msm on r   serial bit 4n+1
*   q2  ff_ms  on f   serial bit 4n+2
*   q3  ff_ms  on r   serial bit 4n+3

xmsmf  f q0 clk300 clk300b rst vdd vss ff_msm
xmsmr  r q1 clk300 clk300b rst vdd vss ff_msm
xmsf   f q2 clk300 clk300b rst vdd vss ff_ms
xmsr   r q3 clk300 clk300b rst vdd vss ff_ms
.ends deserializer
