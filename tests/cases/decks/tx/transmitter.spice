* ------------------------------------------------------------------
* transmitter.spice  Stand-ins for the transmitter, strobe and driver
* ------------------------------------------------------------------
* The deck's period and t0 are used as they stand. Bit n of the
* stream starts at tx_base + n UI and ramps linearly over tx_edge, so
* it crosses half supply at tx_base + n UI + tx_edge/2. The test sets
* every tx_, stb_ and drv_ parameter below.

.model sample_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.param tx_ui   = {period/2}
.param tx_base = {t0 + 8*period + tx_delay}
.param tx_half = {tx_base + tx_edge/2}

* ------------------------------------------------------------------
* Serializer and pad
* ------------------------------------------------------------------
* Word j is held on d0..d3 from t0 + (4.7+2j) to (6.7+2j) periods.
* Stage a takes it at 6.4 periods. Stage b takes a at 7.9 periods for
* d0..d2 and at 8.2 for d3, so each holds the word through its own UI
* of the word's output from 8 + 2j periods.
.subckt serial_lane d sample_a sample_b hold vdd vss
sa   d         a    sample_a vss sample_switch
ca   a         vss  10f
ra   a         vss  1e12
ba   a_level   vss  v = v(a,vss) > v(vdd,vss)/2 ? 1 : 0
sb   a_level   hold sample_b vss sample_switch
cb   hold      vss  10f
rb   hold      vss  1e12
.ends serial_lane

.subckt transmitter d0 d1 d2 d3 clk600 clk600b rst pad clk300 clk300b vdd vss
vsamplea sample_a  vss pulse(0 1 {t0+6.3*period} 10p 10p {0.1*period-10p} {2*period})
vsampleb sample_b  vss pulse(0 1 {t0+7.8*period} 10p 10p {0.1*period-10p} {2*period})
vsamplec sample_b3 vss pulse(0 1 {t0+8.1*period} 10p 10p {0.1*period-10p} {2*period})
x0 d0 sample_a sample_b  hold0 vdd vss serial_lane
x1 d1 sample_a sample_b  hold1 vdd vss serial_lane
x2 d2 sample_a sample_b  hold2 vdd vss serial_lane
x3 d3 sample_a sample_b3 hold3 vdd vss serial_lane

* one slot a UI, handing over in a linear ramp of tx_edge
vslot0 slot0 vss pulse(0 1 {tx_base-8*tx_ui} {tx_edge} {tx_edge} {tx_ui-tx_edge} {4*tx_ui})
vslot1 slot1 vss pulse(0 1 {tx_base-7*tx_ui} {tx_edge} {tx_edge} {tx_ui-tx_edge} {4*tx_ui})
vslot2 slot2 vss pulse(0 1 {tx_base-6*tx_ui} {tx_edge} {tx_edge} {tx_ui-tx_edge} {4*tx_ui})
vslot3 slot3 vss pulse(0 1 {tx_base-5*tx_ui} {tx_edge} {tx_edge} {tx_ui-tx_edge} {4*tx_ui})
bserial serial vss v = v(slot0,vss)*v(hold0,vss) + v(slot1,vss)*v(hold1,vss)
+                    + v(slot2,vss)*v(hold2,vss) + v(slot3,vss)*v(hold3,vss)

* inverted bits, two windows counted in bits of the stream
vflip flip vss pwl(0 0
+ {tx_base+tx_flip_first*tx_ui} 0 {tx_base+tx_flip_first*tx_ui+tx_edge} 1
+ {tx_base+(tx_flip_first+tx_flip_count)*tx_ui} 1
+ {tx_base+(tx_flip_first+tx_flip_count)*tx_ui+tx_edge} 0
+ {tx_base+tx_flip2_first*tx_ui} 0 {tx_base+tx_flip2_first*tx_ui+tx_edge} 1
+ {tx_base+(tx_flip2_first+tx_flip2_count)*tx_ui} 1
+ {tx_base+(tx_flip2_first+tx_flip2_count)*tx_ui+tx_edge} 0)

bpad pad vss v = tx_swing*v(vdd,vss)*(v(serial,vss) + v(flip,vss) - 2*v(serial,vss)*v(flip,vss))

* supply draw, a constant tx_current
isupply vdd vss dc {tx_current}

* gearbox clock, rising at t0 + (4.5+2j) periods
vclk300 clk300_level vss pulse(0 1 {t0+4.5*period} 50p 50p {period-50p} {2*period})
bclk300  clk300  vss v = v(vdd,vss)*v(clk300_level,vss)
bclk300b clk300b vss v = v(vdd,vss)*(1 - v(clk300_level,vss))
.ends transmitter

* ------------------------------------------------------------------
* Strobe pair
* ------------------------------------------------------------------
* stbp rises stb_rise_p after the data crossings of even bit starts
* and falls stb_fall_p after odd ones. stbn falls stb_fall_n after
* even starts and rises stb_rise_n after odd ones.
.subckt strobe_transmitter clk600 clk600b stbp stbn vdd vss
vp strobe_p vss pulse(0 1 {tx_half-6*period+stb_rise_p-stb_edge/2} {stb_edge} {stb_edge}
+ {tx_ui+stb_fall_p-stb_rise_p-stb_edge} {period})
vn strobe_n vss pulse(1 0 {tx_half-6*period+stb_fall_n-stb_edge/2} {stb_edge} {stb_edge}
+ {tx_ui+stb_rise_n-stb_fall_n-stb_edge} {period})
bp stbp vss v = stb_swing*v(vdd,vss)*v(strobe_p,vss)
bn stbn vss v = stb_swing*v(vdd,vss)*v(strobe_n,vss)
.ends strobe_transmitter

* ------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------
* drv_r_up to vdd with the input high, drv_r_down to vss with it low
.subckt driver in pad vdd vss
bup   vdd pad i = (v(in,vss) > v(vdd,vss)/2 ? 1 : 0) * v(vdd,pad)/drv_r_up
bdown pad vss i = (v(in,vss) > v(vdd,vss)/2 ? 0 : 1) * v(pad,vss)/drv_r_down
.ends driver
