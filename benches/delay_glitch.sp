strobe edges at the trunk while one code unit switches
* ------------------------------------------------------------------
* delay_glitch.sp  Trunk edge count during single-unit code steps
* ------------------------------------------------------------------
.include spice/delay_line.spice
.include spice/strobe.spice
.include spice/toggle.spice
.include spice/ff_ms.spice
.include spice/byte_load.spice

.param code = 64
.param period = 1.6667n
.csparam supply_level = {vdd}
.csparam strobe_period = {period}

* A floating unit-cap node (switch off) has only junction leakage to
* ground, and the operating point fails without a shunt.
.option rshunt = 1e12

* ------------------------------------------------------------------
* Supply and static controls
* ------------------------------------------------------------------
vsupply vdd_stb   0 {vdd}
vother  vdd_other 0 {vdd}
vswap   swap      0 0
vrst    rst       0 0

* reference for the other lanes' dividers in byte_load
* Only their load on the shared nets matters here, so a kit-resistor
* divider at mid-supply stands for the ladder.
xrefu   vdd_other vref 0 rppd w=0.5u l=19.2u m=1 b=0
xrefd   vref      0    0 rppd w=0.5u l=19.2u m=1 b=0

* ------------------------------------------------------------------
* Thermometer code
* ------------------------------------------------------------------
vt1    t1    0 {code >= 1 ? vdd : 0}
vt2    t2    0 {code >= 2 ? vdd : 0}
vt3    t3    0 {code >= 3 ? vdd : 0}
vt4    t4    0 {code >= 4 ? vdd : 0}
vt5    t5    0 {code >= 5 ? vdd : 0}
vt6    t6    0 {code >= 6 ? vdd : 0}
vt7    t7    0 {code >= 7 ? vdd : 0}
vt8    t8    0 {code >= 8 ? vdd : 0}
vt9    t9    0 {code >= 9 ? vdd : 0}
vt10   t10   0 {code >= 10 ? vdd : 0}
vt11   t11   0 {code >= 11 ? vdd : 0}
vt12   t12   0 {code >= 12 ? vdd : 0}
vt13   t13   0 {code >= 13 ? vdd : 0}
vt14   t14   0 {code >= 14 ? vdd : 0}
vt15   t15   0 {code >= 15 ? vdd : 0}
vt16   t16   0 {code >= 16 ? vdd : 0}
vt17   t17   0 {code >= 17 ? vdd : 0}
vt18   t18   0 {code >= 18 ? vdd : 0}
vt19   t19   0 {code >= 19 ? vdd : 0}
vt20   t20   0 {code >= 20 ? vdd : 0}
vt21   t21   0 {code >= 21 ? vdd : 0}
vt22   t22   0 {code >= 22 ? vdd : 0}
vt23   t23   0 {code >= 23 ? vdd : 0}
vt24   t24   0 {code >= 24 ? vdd : 0}
vt25   t25   0 {code >= 25 ? vdd : 0}
vt26   t26   0 {code >= 26 ? vdd : 0}
vt27   t27   0 {code >= 27 ? vdd : 0}
vt28   t28   0 {code >= 28 ? vdd : 0}
vt29   t29   0 {code >= 29 ? vdd : 0}
vt30   t30   0 {code >= 30 ? vdd : 0}
vt31   t31   0 {code >= 31 ? vdd : 0}
vt32   t32   0 {code >= 32 ? vdd : 0}
vt33   t33   0 {code >= 33 ? vdd : 0}
vt34   t34   0 {code >= 34 ? vdd : 0}
vt35   t35   0 {code >= 35 ? vdd : 0}
vt36   t36   0 {code >= 36 ? vdd : 0}
vt37   t37   0 {code >= 37 ? vdd : 0}
vt38   t38   0 {code >= 38 ? vdd : 0}
vt39   t39   0 {code >= 39 ? vdd : 0}
vt40   t40   0 {code >= 40 ? vdd : 0}
vt41   t41   0 {code >= 41 ? vdd : 0}
vt42   t42   0 {code >= 42 ? vdd : 0}
vt43   t43   0 {code >= 43 ? vdd : 0}
vt44   t44   0 {code >= 44 ? vdd : 0}
vt45   t45   0 {code >= 45 ? vdd : 0}
vt46   t46   0 {code >= 46 ? vdd : 0}
vt47   t47   0 {code >= 47 ? vdd : 0}
vt48   t48   0 {code >= 48 ? vdd : 0}
vt49   t49   0 {code >= 49 ? vdd : 0}
vt50   t50   0 {code >= 50 ? vdd : 0}
vt51   t51   0 {code >= 51 ? vdd : 0}
vt52   t52   0 {code >= 52 ? vdd : 0}
vt53   t53   0 {code >= 53 ? vdd : 0}
vt54   t54   0 {code >= 54 ? vdd : 0}
vt55   t55   0 {code >= 55 ? vdd : 0}
vt56   t56   0 {code >= 56 ? vdd : 0}
vt57   t57   0 {code >= 57 ? vdd : 0}
vt58   t58   0 {code >= 58 ? vdd : 0}
vt59   t59   0 {code >= 59 ? vdd : 0}
vt60   t60   0 {code >= 60 ? vdd : 0}
vt61   t61   0 {code >= 61 ? vdd : 0}
vt62   t62   0 {code >= 62 ? vdd : 0}
vt63   t63   0 {code >= 63 ? vdd : 0}
vt64   t64   0 {code >= 64 ? vdd : 0}
xwire65 t65_src t65 vdd_stb 0 wire_driver
vt66   t66   0 {code >= 66 ? vdd : 0}
vt67   t67   0 {code >= 67 ? vdd : 0}
vt68   t68   0 {code >= 68 ? vdd : 0}
vt69   t69   0 {code >= 69 ? vdd : 0}
vt70   t70   0 {code >= 70 ? vdd : 0}
vt71   t71   0 {code >= 71 ? vdd : 0}
vt72   t72   0 {code >= 72 ? vdd : 0}
vt73   t73   0 {code >= 73 ? vdd : 0}
vt74   t74   0 {code >= 74 ? vdd : 0}
vt75   t75   0 {code >= 75 ? vdd : 0}
vt76   t76   0 {code >= 76 ? vdd : 0}
vt77   t77   0 {code >= 77 ? vdd : 0}
vt78   t78   0 {code >= 78 ? vdd : 0}
vt79   t79   0 {code >= 79 ? vdd : 0}
vt80   t80   0 {code >= 80 ? vdd : 0}
vt81   t81   0 {code >= 81 ? vdd : 0}
vt82   t82   0 {code >= 82 ? vdd : 0}
vt83   t83   0 {code >= 83 ? vdd : 0}
vt84   t84   0 {code >= 84 ? vdd : 0}
vt85   t85   0 {code >= 85 ? vdd : 0}
vt86   t86   0 {code >= 86 ? vdd : 0}
vt87   t87   0 {code >= 87 ? vdd : 0}
vt88   t88   0 {code >= 88 ? vdd : 0}
vt89   t89   0 {code >= 89 ? vdd : 0}
vt90   t90   0 {code >= 90 ? vdd : 0}
vt91   t91   0 {code >= 91 ? vdd : 0}
vt92   t92   0 {code >= 92 ? vdd : 0}
vt93   t93   0 {code >= 93 ? vdd : 0}
vt94   t94   0 {code >= 94 ? vdd : 0}
vt95   t95   0 {code >= 95 ? vdd : 0}
vt96   t96   0 {code >= 96 ? vdd : 0}
vt97   t97   0 {code >= 97 ? vdd : 0}
vt98   t98   0 {code >= 98 ? vdd : 0}
vt99   t99   0 {code >= 99 ? vdd : 0}
vt100  t100  0 {code >= 100 ? vdd : 0}
vt101  t101  0 {code >= 101 ? vdd : 0}
vt102  t102  0 {code >= 102 ? vdd : 0}
vt103  t103  0 {code >= 103 ? vdd : 0}
vt104  t104  0 {code >= 104 ? vdd : 0}
vt105  t105  0 {code >= 105 ? vdd : 0}
vt106  t106  0 {code >= 106 ? vdd : 0}
vt107  t107  0 {code >= 107 ? vdd : 0}
vt108  t108  0 {code >= 108 ? vdd : 0}
vt109  t109  0 {code >= 109 ? vdd : 0}
vt110  t110  0 {code >= 110 ? vdd : 0}
vt111  t111  0 {code >= 111 ? vdd : 0}
vt112  t112  0 {code >= 112 ? vdd : 0}
vt113  t113  0 {code >= 113 ? vdd : 0}
vt114  t114  0 {code >= 114 ? vdd : 0}
vt115  t115  0 {code >= 115 ? vdd : 0}
vt116  t116  0 {code >= 116 ? vdd : 0}
vt117  t117  0 {code >= 117 ? vdd : 0}
vt118  t118  0 {code >= 118 ? vdd : 0}
vt119  t119  0 {code >= 119 ? vdd : 0}
vt120  t120  0 {code >= 120 ? vdd : 0}
vt121  t121  0 {code >= 121 ? vdd : 0}
vt122  t122  0 {code >= 122 ? vdd : 0}
vt123  t123  0 {code >= 123 ? vdd : 0}
vt124  t124  0 {code >= 124 ? vdd : 0}
vt125  t125  0 {code >= 125 ? vdd : 0}
vt126  t126  0 {code >= 126 ? vdd : 0}
vt127  t127  0 {code >= 127 ? vdd : 0}

* ------------------------------------------------------------------
* Switched thermometer wire
* ------------------------------------------------------------------
* The source is the inverse of the wire, because a CMOS inverter drives
* it; the control section steps it.
.subckt wire_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends wire_driver
vt65src t65_src 0 {vdd}

* ------------------------------------------------------------------
* Strobe drivers and 3 mm wires
* ------------------------------------------------------------------
* The strobe sources are B sources, the same trapezoid as pulse(0 vdd
* 0.3n 50p 50p period/2-50p period). A V source's pulse sets a
* breakpoint at each corner, where the step restarts at a tenth of its
* limit.
.func strobe_phase(t) {t - 0.3n - period * floor((t - 0.3n) / period)}
.func strobe_level(x) {max(0, min(1, min(x / 50p, 1 - (x - period / 2) / 50p)))}
bclkp  clkp_src 0 v = {vdd} * strobe_level(strobe_phase(time))
bclkn  clkn_src 0 v = {vdd} * (1 - strobe_level(strobe_phase(time)))
xdrvp  clkp_src drvp vdd_stb 0 driver
xdrvn  clkn_src drvn vdd_stb 0 driver

* Six RC sections of 181 ohm/mm and 0.14 pF/mm with the 150 fF pad at
* each end stand in for the interposer pair.
.subckt wire3mm near far
cnear near 0 150f
r1 near w1 90.5
c1 w1   0  70f
r2 w1   w2 90.5
c2 w2   0  70f
r3 w2   w3 90.5
c3 w3   0  70f
r4 w3   w4 90.5
c4 w4   0  70f
r5 w4   w5 90.5
c5 w5   0  70f
r6 w5   far 90.5
c6 far  0  70f
cfar far 0 150f
.ends wire3mm
xwirep drvp stbp wire3mm
xwiren drvn stbn wire3mm

* ------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------
xs stbp stbn swap rst t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35
+ t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54
+ t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70 t71 t72 t73
+ t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92
+ t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108
+ t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123
+ t124 t125 t126 t127 clk clkb clk300 clk300b vdd_stb 0 strobe

* ------------------------------------------------------------------
* The lane's two stubs and the byte's other eight lanes
* ------------------------------------------------------------------
* Each stub output carries a sampler clock, its retiming latches and
* 20 um of stub, about 22 fF a side, as in byte_load.
xstub_r clk clkb ck_r ckb_r vdd_stb 0 clock_buffer
xstub_f clk clkb ck_f ckb_f vdd_stb 0 clock_buffer
cw_ck_r  ck_r  0 22f
cw_ckb_r ckb_r 0 22f
cw_ck_f  ck_f  0 22f
cw_ckb_f ckb_f 0 22f

xbyte vref clk clkb clk300 clk300b vdd_other 0 byte_load

* The cross-coupled pairs in the receiver, line and trunk each have a
* metastable operating point. The values below are the state that the
* pads set at time zero, and they keep the solver off the balanced one.
.ic v(xs.xrx.dp)={vdd} v(xs.xrx.dn)=0 v(xs.rxp)=0 v(xs.rxn)={vdd}
.ic v(xs.swp)=0 v(xs.swn)={vdd}
.ic v(xs.xline.p1)=0 v(xs.xline.n1)={vdd}
.ic v(xs.xline.p2)=0 v(xs.xline.n2)={vdd}
.ic v(xs.xline.p3)=0 v(xs.xline.n3)={vdd}
.ic v(xs.xline.p4)=0 v(xs.xline.n4)={vdd}
.ic v(xs.xline.p5)=0 v(xs.xline.n5)={vdd}
.ic v(xs.xline.p6)=0 v(xs.xline.n6)={vdd}
.ic v(xs.xline.p7)=0 v(xs.xline.n7)={vdd}
.ic v(xs.xline.p8)=0 v(xs.xline.n8)={vdd}
.ic v(xs.xline.p9)=0 v(xs.xline.n9)={vdd}
.ic v(xs.xline.p10)=0 v(xs.xline.n10)={vdd}
.ic v(xs.xline.p11)=0 v(xs.xline.n11)={vdd}
.ic v(xs.xline.p12)=0 v(xs.xline.n12)={vdd}
.ic v(xs.xline.p13)=0 v(xs.xline.n13)={vdd}
.ic v(xs.xline.p14)=0 v(xs.xline.n14)={vdd}
.ic v(xs.xline.p15)=0 v(xs.xline.n15)={vdd}
.ic v(xs.linep)=0 v(xs.linen)={vdd} v(clk)=0 v(clkb)={vdd}

.control
set num_threads=1
set supply_text = "$&supply_level"
set period_text = "$&strobe_period"

* ==================================================================
* Unit 65 switched on and off with the strobe running
* ==================================================================
* Unit 65 is load[4] of stage 1, on its inner node mp. It is switched
* on and off just ahead of a rising transition of that node, then on
* and off just ahead of a falling one, each step two periods after the
* last: both directions at both phases where a step can pull the node
* through its trip point.
let start_periods = 6
let first_stop = 0.3e-9 + start_periods * strobe_period

* nets that the measures read
save v(xs.xline.xs1.mp) v(clk) v(clkb)

stop when time = $&first_stop
tran 10p 40n 0 20p
let supply = $supply_text
let period = $period_text
let half = supply / 2
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(xs.xline.xs1.mp)=$&half rise=LAST
meas tran t_fall when v(xs.xline.xs1.mp)=$&half fall=LAST
if t_rise lt 0 or t_fall lt 0
  echo "no transitions at stage 1 before the code steps"
  quit 1
end
* the wire crosses mid-supply about one inverter delay after the step
let lead = 25e-12
let now = time[length(time) - 1]
let t_event = t_rise + period - lead
while t_event lt now + 50e-12
  let t_event = t_event + period
end
let events = 0 * vector(4)
let events[0] = t_event
let events[1] = t_event + 2 * period
let t_event = t_fall + period - lead
while t_event lt events[1] + 2 * period
  let t_event = t_event + period
end
let events[2] = t_event
let events[3] = t_event + 2 * period
let step = 0
while step lt 4
  let t_event = events[step]
  stop when time = $&t_event
  resume
  if step % 2 eq 0
    alter vt65src dc = 0
  else
    alter vt65src dc = $&supply
  end
  let step = step + 1
end

* The last step reaches the trunk about three periods later at
* slow_hot, so the count runs five periods past it.
let t_end = events[3] + 6 * period
stop when time = $&t_end
resume

* ==================================================================
* Edge count over whole periods around the steps
* ==================================================================
let wstart = events[0] - period
let tclk_fall = -1
meas tran tclk_fall when v(clk)=$&half fall=1 td=$&wstart
if tclk_fall lt 0
  echo "no clk edge before the code steps"
  quit 1
end
let cycles = floor((t_end - period - tclk_fall) / period)
let extra = 0
let signal = 0
while signal lt 2
  let window_start = tclk_fall
  if signal eq 1
    let window_start = tclk_fall + period / 2
  end
  let window_end = window_start + cycles * period
  let count = 0
  let cursor = window_start
  let running = 1
  while running eq 1
    let tedge = -1
    if signal eq 0
      meas tran tedge when v(clk)=$&half rise=1 td=$&cursor
    else
      meas tran tedge when v(clkb)=$&half rise=1 td=$&cursor
    end
    if tedge gt cursor and tedge lt window_end
      let count = count + 1
      let cursor = tedge + 1e-12
    else
      let running = 0
    end
    if count gt 100
      let running = 0
    end
  end
  echo "signal $&signal rising edges $&count of $&cycles"
  let extra = extra + abs(count - cycles)
  let signal = signal + 1
end
echo "extra_edges = $&extra"
echo "cycles = $&cycles"
.endc
.end
