* ------------------------------------------------------------------
* byte_tree.spice  Stand-ins for the byte toggle and 1:4 tree
* ------------------------------------------------------------------
* The deck's period and t0 are used as they stand. The test
* sets tog_leak, des_swing, des_flip_first, des_flip_words and
* des_flip_q0 to des_flip_q3.

.model sample_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* ------------------------------------------------------------------
* Byte toggle
* ------------------------------------------------------------------
* The forced state sits on qi and is never driven again. Phase a
* rises at t0 + (2k+1) periods, phase b one period earlier. The
* toggle runs on phase b from a high start while free, and after the
* reset only when tog_leak is 1.
.subckt toggle clk clkb rst_in q qb vdd vss
rrst  rst_in rst 1k
crst  rst    vss 1f

cqi   qi  vss 10f
rqi   qi  vss 1e12
cqbi  qbi vss 10f
rqbi  qbi vss 1e12
cm    m   vss 10f
rm    m   vss 1e12
cmb   mb  vss 10f
rmb   mb  vss 1e12

vphasea phase_a vss pulse(0 1 {t0+period} 50p 50p {period-50p} {2*period})
vphaseb phase_b vss pulse(0 1 {t0}        50p 50p {period-50p} {2*period})
vfree   free    vss pwl(0 1 {t0+3.25*period} 1 {t0+3.25*period+50p} 0)

bselect select vss v = (v(qi,vss) > v(vdd,vss)/2 ? 1 : 0) * max(tog_leak, v(free,vss))
bq      q      vss v = v(vdd,vss) * (v(select,vss)*v(phase_b,vss) + (1 - v(select,vss))*v(phase_a,vss))
bqb     qb     vss v = v(vdd,vss) - v(q,vss)
.ends toggle

* ------------------------------------------------------------------
* 1:4 tree
* ------------------------------------------------------------------
* Word w leaves on q0..q3 from t0 + (8+2w) periods as the binary
* count w, q0 first. clk300 is sampled at t0 + 7.5 periods, where
* phase a is high, and a low sample inverts the words from
* des_flip_first for des_flip_words words on the flagged outputs.
.subckt deserializer r f clk300 clk300b rst q0 q1 q2 q3 vdd vss
vcount0 count0 vss pulse(0 1 {t0+10*period} 50p 50p {2*period-50p}  {4*period})
vcount1 count1 vss pulse(0 1 {t0+12*period} 50p 50p {4*period-50p}  {8*period})
vcount2 count2 vss pulse(0 1 {t0+16*period} 50p 50p {8*period-50p}  {16*period})
vcount3 count3 vss pulse(0 1 {t0+24*period} 50p 50p {16*period-50p} {32*period})

* clk300 phase
vprobe probe vss pulse(0 1 {t0+7.4*period} 10p 10p {0.2*period} 1)
sprobe clk300 held probe vss sample_switch
cheld  held   vss 10f
rheld  held   vss 1e12
bshift shifted vss v = v(held,vss) < v(vdd,vss)/2 ? 1 : 0

vwindow window vss pwl(0 0 {t0+(8+2*des_flip_first)*period} 0
+ {t0+(8+2*des_flip_first)*period+50p} 1
+ {t0+(8+2*(des_flip_first+des_flip_words))*period} 1
+ {t0+(8+2*(des_flip_first+des_flip_words))*period+50p} 0)
bflip  flip vss v = v(shifted,vss) * v(window,vss)

bq0 q0 vss v = des_swing*v(vdd,vss) * (v(count0,vss) + des_flip_q0*v(flip,vss)*(1 - 2*v(count0,vss)))
bq1 q1 vss v = des_swing*v(vdd,vss) * (v(count1,vss) + des_flip_q1*v(flip,vss)*(1 - 2*v(count1,vss)))
bq2 q2 vss v = des_swing*v(vdd,vss) * (v(count2,vss) + des_flip_q2*v(flip,vss)*(1 - 2*v(count2,vss)))
bq3 q3 vss v = des_swing*v(vdd,vss) * (v(count3,vss) + des_flip_q3*v(flip,vss)*(1 - 2*v(count3,vss)))
.ends deserializer
