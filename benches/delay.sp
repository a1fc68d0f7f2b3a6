strobe delay from the pad pair to the sampler clocks at every code
* ------------------------------------------------------------------
* delay.sp  Strobe delay over all 128 codes in one transient
* ------------------------------------------------------------------
.include spice/delay_line.spice
.include spice/strobe.spice
.include spice/toggle.spice
.include spice/ff_ms.spice
.include spice/byte_load.spice

.param period = 1.6667n
.csparam supply_level = {vdd}
.csparam strobe_period = {period}

* A floating unit-cap node (switch off) has only junction leakage to
* ground, and the operating point fails without a shunt.
.option rshunt = 1e12

* ==================================================================
* Supplies and static controls
* ==================================================================
vsupply vdd_stb   0 {vdd}
vdrive  vdd_drv   0 {vdd}
vstub   vdd_stub  0 {vdd}
vother  vdd_other 0 {vdd}
vswap   swap      0 0
vrst    rst       0 0

* reference for the other lanes' dividers in byte_load
* Only their load on the shared nets matters here, so a kit-resistor
* divider at mid-supply stands for the ladder.
xrefu   vdd_other vref 0 rppd w=0.5u l=19.2u m=1 b=0
xrefd   vref      0    0 rppd w=0.5u l=19.2u m=1 b=0

* ==================================================================
* Thermometer code
* ==================================================================
* All units start off. Each wire feeds its unit's own input inverter in
* the stage, which gives the switch its edge.
vt1   t1 0 0
vt2   t2 0 0
vt3   t3 0 0
vt4   t4 0 0
vt5   t5 0 0
vt6   t6 0 0
vt7   t7 0 0
vt8   t8 0 0
vt9   t9 0 0
vt10  t10 0 0
vt11  t11 0 0
vt12  t12 0 0
vt13  t13 0 0
vt14  t14 0 0
vt15  t15 0 0
vt16  t16 0 0
vt17  t17 0 0
vt18  t18 0 0
vt19  t19 0 0
vt20  t20 0 0
vt21  t21 0 0
vt22  t22 0 0
vt23  t23 0 0
vt24  t24 0 0
vt25  t25 0 0
vt26  t26 0 0
vt27  t27 0 0
vt28  t28 0 0
vt29  t29 0 0
vt30  t30 0 0
vt31  t31 0 0
vt32  t32 0 0
vt33  t33 0 0
vt34  t34 0 0
vt35  t35 0 0
vt36  t36 0 0
vt37  t37 0 0
vt38  t38 0 0
vt39  t39 0 0
vt40  t40 0 0
vt41  t41 0 0
vt42  t42 0 0
vt43  t43 0 0
vt44  t44 0 0
vt45  t45 0 0
vt46  t46 0 0
vt47  t47 0 0
vt48  t48 0 0
vt49  t49 0 0
vt50  t50 0 0
vt51  t51 0 0
vt52  t52 0 0
vt53  t53 0 0
vt54  t54 0 0
vt55  t55 0 0
vt56  t56 0 0
vt57  t57 0 0
vt58  t58 0 0
vt59  t59 0 0
vt60  t60 0 0
vt61  t61 0 0
vt62  t62 0 0
vt63  t63 0 0
vt64  t64 0 0
vt65  t65 0 0
vt66  t66 0 0
vt67  t67 0 0
vt68  t68 0 0
vt69  t69 0 0
vt70  t70 0 0
vt71  t71 0 0
vt72  t72 0 0
vt73  t73 0 0
vt74  t74 0 0
vt75  t75 0 0
vt76  t76 0 0
vt77  t77 0 0
vt78  t78 0 0
vt79  t79 0 0
vt80  t80 0 0
vt81  t81 0 0
vt82  t82 0 0
vt83  t83 0 0
vt84  t84 0 0
vt85  t85 0 0
vt86  t86 0 0
vt87  t87 0 0
vt88  t88 0 0
vt89  t89 0 0
vt90  t90 0 0
vt91  t91 0 0
vt92  t92 0 0
vt93  t93 0 0
vt94  t94 0 0
vt95  t95 0 0
vt96  t96 0 0
vt97  t97 0 0
vt98  t98 0 0
vt99  t99 0 0
vt100 t100 0 0
vt101 t101 0 0
vt102 t102 0 0
vt103 t103 0 0
vt104 t104 0 0
vt105 t105 0 0
vt106 t106 0 0
vt107 t107 0 0
vt108 t108 0 0
vt109 t109 0 0
vt110 t110 0 0
vt111 t111 0 0
vt112 t112 0 0
vt113 t113 0 0
vt114 t114 0 0
vt115 t115 0 0
vt116 t116 0 0
vt117 t117 0 0
vt118 t118 0 0
vt119 t119 0 0
vt120 t120 0 0
vt121 t121 0 0
vt122 t122 0 0
vt123 t123 0 0
vt124 t124 0 0
vt125 t125 0 0
vt126 t126 0 0
vt127 t127 0 0

* ==================================================================
* Strobe drivers and 3 mm wires
* ==================================================================
vclkp  clkp_src 0 pulse(0 {vdd} 0.3n 50p 50p {period/2-50p} {period})
vclkn  clkn_src 0 pulse({vdd} 0 0.3n 50p 50p {period/2-50p} {period})
xdrvp  clkp_src drvp vdd_drv 0 driver
xdrvn  clkn_src drvn vdd_drv 0 driver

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
xesdp  stbp vdd_stb 0 pad_esd
xesdn  stbn vdd_stb 0 pad_esd

* ==================================================================
* Strobe path, the lane's two stubs and the byte's other eight lanes
* ==================================================================
xs stbp stbn swap rst t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34
+ t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70
+ t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88
+ t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105
+ t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120
+ t121 t122 t123 t124 t125 t126 t127
+ clk clkb clk300 clk300b vdd_stb 0 strobe

* stubs of the lane's two samplers, as in the capture cell
* Each stub output carries a sampler clock, its retiming latches and
* 20 um of stub, about 22 fF a side, as in byte_load.
xstub_r clk clkb ck_r ckb_r vdd_stub 0 clock_buffer
xstub_f clk clkb ck_f ckb_f vdd_stub 0 clock_buffer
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
* Code steps, one unit about every period
* ==================================================================
* Unit c sits on stage s = (c-1) mod 16 + 1, and only that stage's
* load changes when it switches. Its wire is switched a quarter period
* clear of the transitions of the node it loads, at least 0.95 periods
* after the previous switch, so the two transitions that pass stage s
* next see code c on every stage: they pass s after the switch and
* stage s+1 before unit c+1 switches there. At 0.75 periods, 7 edges at
* slow_hot reached the next stage after its unit had switched.
*
* Units of codes 1-16, 33-48, 65-80 and 97-112 load the stage's inner
* nodes, which cross about 190 ps ahead of its outputs at slow_hot.
* Timed from the outputs, unit 97 had 250 ps to share its charge with
* the node before the node's next transition, and the first clkb edge
* after each of the switches of codes 97 to 112 came 14 ps early.
let start_periods = 8
let last_code = 127
let first_stop = 0.3e-9 + start_periods * strobe_period

* nets that the measures read
* With every node voltage and device current kept, the run passed 500 MB
* within its first 25 ns of the 260 ns it simulates.
save v(stbp) v(stbn) v(xs.ampp) v(xs.ampn) v(xs.rxp) v(xs.rxn)
+ v(xs.swp) v(xs.swn) v(xs.linep) v(xs.linen) v(clk) v(ck_r) v(ckb_f)
+ vsupply#branch vstub#branch
+ v(xs.xline.p1) v(xs.xline.n1) v(xs.xline.p2) v(xs.xline.n2)
+ v(xs.xline.p3) v(xs.xline.n3) v(xs.xline.p4) v(xs.xline.n4)
+ v(xs.xline.p5) v(xs.xline.n5) v(xs.xline.p6) v(xs.xline.n6)
+ v(xs.xline.p7) v(xs.xline.n7) v(xs.xline.p8) v(xs.xline.n8)
+ v(xs.xline.p9) v(xs.xline.n9) v(xs.xline.p10) v(xs.xline.n10)
+ v(xs.xline.p11) v(xs.xline.n11) v(xs.xline.p12) v(xs.xline.n12)
+ v(xs.xline.p13) v(xs.xline.n13) v(xs.xline.p14) v(xs.xline.n14)
+ v(xs.xline.p15) v(xs.xline.n15)
+ v(xs.xline.xs1.mp) v(xs.xline.xs1.mn) v(xs.xline.xs2.mp) v(xs.xline.xs2.mn)
+ v(xs.xline.xs3.mp) v(xs.xline.xs3.mn) v(xs.xline.xs4.mp) v(xs.xline.xs4.mn)
+ v(xs.xline.xs5.mp) v(xs.xline.xs5.mn) v(xs.xline.xs6.mp) v(xs.xline.xs6.mn)
+ v(xs.xline.xs7.mp) v(xs.xline.xs7.mn) v(xs.xline.xs8.mp) v(xs.xline.xs8.mn)
+ v(xs.xline.xs9.mp) v(xs.xline.xs9.mn) v(xs.xline.xs10.mp) v(xs.xline.xs10.mn)
+ v(xs.xline.xs11.mp) v(xs.xline.xs11.mn) v(xs.xline.xs12.mp) v(xs.xline.xs12.mn)
+ v(xs.xline.xs13.mp) v(xs.xline.xs13.mn) v(xs.xline.xs14.mp) v(xs.xline.xs14.mn)
+ v(xs.xline.xs15.mp) v(xs.xline.xs15.mn) v(xs.xline.xs16.mp) v(xs.xline.xs16.mn)

stop when time = $&first_stop
tran 10p 300n 0 20p
let supply = $supply_text
let period = $period_text
let half = supply / 2
let switched = 0 * vector(128)
let previous = time[length(time) - 1] - 0.75 * period
let code = 1
while code le last_code
  let stage = (code - 1) % 16 + 1
  let inner = floor((code - 1) / 16) % 2 eq 0
  let t_last = -1
  if inner
    meas tran t_last when v(xs.xline.xs{$&stage}.mp)=v(xs.xline.xs{$&stage}.mn) cross=LAST
  else
    if stage lt 16
      meas tran t_last when v(xs.xline.p$&stage)=v(xs.xline.n$&stage) cross=LAST
    else
      meas tran t_last when v(xs.linep)=v(xs.linen) cross=LAST
    end
  end
  if t_last lt 0
    echo "no transition at stage $&stage before code $&code"
    quit 1
  end
  let earliest = previous + 0.95 * period
  let quiet = t_last + period / 4
  let count = ceil((earliest - quiet) / (period / 2))
  if count lt 0
    let count = 0
  end
  let quiet = quiet + count * period / 2
  let switched[code] = quiet
  stop when time = $&quiet
  resume
  alter vt$&code dc = $&supply
  let previous = quiet
  let code = code + 1
end

* code 127 held for the last transitions and the duty cycle
let final = previous + 7 * period
stop when time = $&final
resume
let pad_first = 0.3e-9

* ==================================================================
* Code 0: absolute delay, hop by hop from the pad
* ==================================================================
* Each hop is one stage, shorter than half a period even at slow_hot
* and code 127, so the first crossing after the previous one belongs to
* the same edge. The edge used reaches the stubs before the first
* switch, so it saw code 0 everywhere.
let delay_r = 0 * vector(128) - 1
let delay_f = 0 * vector(128) - 1
let pad_r_rise = -1
let polarity = 0
while polarity lt 2
  let t_pad = -1
  if polarity eq 0
    meas tran t_pad when v(stbp)=v(stbn) rise=3
  else
    meas tran t_pad when v(stbp)=v(stbn) fall=3
  end
  if t_pad lt 0
    echo "no strobe pad crossing for code 0"
    quit 1
  end
  * every hop is preset and must land after the previous one
  let t_hop = t_pad
  let t_prev = t_hop
  let t_hop = -1
  meas tran t_hop when v(xs.ampp)=v(xs.ampn) cross=1 td=$&t_prev
  let lost_hops = t_hop lt t_prev
  let t_prev = t_hop
  let t_hop = -1
  meas tran t_hop when v(xs.rxp)=v(xs.rxn) cross=1 td=$&t_prev
  let lost_hops = lost_hops + (t_hop lt t_prev)
  let t_prev = t_hop
  let t_hop = -1
  meas tran t_hop when v(xs.swp)=v(xs.swn) cross=1 td=$&t_prev
  let lost_hops = lost_hops + (t_hop lt t_prev)
  let stage = 1
  while stage lt 16
    let t_prev = t_hop
    let t_hop = -1
    meas tran t_hop when v(xs.xline.p$&stage)=v(xs.xline.n$&stage) cross=1 td=$&t_prev
    let lost_hops = lost_hops + (t_hop lt t_prev)
    let stage = stage + 1
  end
  let t_prev = t_hop
  let t_hop = -1
  meas tran t_hop when v(xs.linep)=v(xs.linen) cross=1 td=$&t_prev
  let lost_hops = lost_hops + (t_hop lt t_prev)
  if lost_hops gt 0
    echo "code 0 edge lost in the line"
    quit 1
  end
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk)=$&half rise=1 td=$&t_hop
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_hop
  if t_rise lt 0 or t_fall lt 0
    echo "code 0 edge lost at the trunk"
    quit 1
  end
  let t_stub = -1
  if t_rise lt t_fall
    meas tran t_stub when v(ck_r)=$&half rise=1 td=$&t_rise
    let delay_r[0] = t_stub - t_pad
    if polarity eq 0
      let pad_r_rise = 1
    else
      let pad_r_rise = 0
    end
  else
    meas tran t_stub when v(ckb_f)=$&half rise=1 td=$&t_fall
    let delay_f[0] = t_stub - t_pad
  end
  if t_stub lt 0 or t_stub gt switched[1]
    echo "code 0 edge not at the stub before the first switch"
    quit 1
  end
  let polarity = polarity + 1
end
if delay_r[0] lt 0 or delay_f[0] lt 0 or pad_r_rise lt 0
  echo "code 0 did not give one clk and one clkb edge"
  quit 1
end
let r_rising = pad_r_rise

* first pad crossing of each polarity after start-up
let pad_rise_1 = -1
let pad_fall_1 = -1
meas tran pad_rise_1 when v(stbp)=v(stbn) rise=1
meas tran pad_fall_1 when v(stbp)=v(stbn) fall=1

* ==================================================================
* Codes 1 to 127, from the stage that changed
* ==================================================================
let overlaps = 0
let lost = 0
let code = 1
while code le last_code
  let stage = (code - 1) % 16 + 1
  let t_from = switched[code]
  let edge = 0
  while edge lt 2
    let t_hop = -1
    if stage lt 16
      meas tran t_hop when v(xs.xline.p$&stage)=v(xs.xline.n$&stage) cross=1 td=$&t_from
    else
      meas tran t_hop when v(xs.linep)=v(xs.linen) cross=1 td=$&t_from
    end
    let t_from = t_hop
    let hop = stage + 1
    while hop le 16
      let t_prev = t_hop
      let t_hop = -1
      if hop lt 16
        meas tran t_hop when v(xs.xline.p$&hop)=v(xs.xline.n$&hop) cross=1 td=$&t_prev
      else
        meas tran t_hop when v(xs.linep)=v(xs.linen) cross=1 td=$&t_prev
      end
      if t_hop lt t_prev
        let lost = lost + 1
        let t_hop = t_prev
      end
      * the edge must pass the next unit's stage before that unit switches
      if hop eq stage + 1 and code lt last_code
        if t_hop gt switched[code + 1]
          let overlaps = overlaps + 1
        end
      end
      let hop = hop + 1
    end
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(clk)=$&half rise=1 td=$&t_hop
    meas tran t_fall when v(clk)=$&half fall=1 td=$&t_hop
    let t_stub = -1
    let r_edge = t_rise lt t_fall
    if r_edge
      meas tran t_stub when v(ck_r)=$&half rise=1 td=$&t_rise
      let previous_delay = delay_r[code - 1]
    else
      meas tran t_stub when v(ckb_f)=$&half rise=1 td=$&t_fall
      let previous_delay = delay_f[code - 1]
    end
    if t_hop lt 0 or t_rise lt 0 or t_fall lt 0 or t_stub lt 0
      let lost = lost + 1
    else
      * launching pad crossing: the one of this edge's polarity nearest
      * to the arrival less the previous code's delay
      let pad_rising = r_edge eq r_rising
      let estimate = t_stub - previous_delay
      let t_pad = -1
      if pad_rising
        let index = floor((estimate - pad_rise_1) / period + 0.5) + 1
        meas tran t_pad when v(stbp)=v(stbn) rise=$&index
      else
        let index = floor((estimate - pad_fall_1) / period + 0.5) + 1
        meas tran t_pad when v(stbp)=v(stbn) fall=$&index
      end
      if t_pad lt 0 or abs(t_pad - estimate) gt period / 4
        let lost = lost + 1
      else
        if r_edge
          let delay_r[code] = t_stub - t_pad
        else
          let delay_f[code] = t_stub - t_pad
        end
      end
    end
    let t_from = t_from + 1e-12
    let edge = edge + 1
  end
  let code = code + 1
end
let code = 0
while code le last_code
  if delay_r[code] lt 0 or delay_f[code] lt 0
    let lost = lost + 1
  end
  let code = code + 1
end
if lost gt 0 or overlaps gt 0
  echo "$&lost edges lost and $&overlaps edges that saw two codes"
  quit 1
end

* ==================================================================
* Delays to a file and the figures
* ==================================================================
echo "# code delay_r_ps delay_f_ps: strobe pad crossing to ck_r rising (R) and ckb_f rising (F)" > delays.txt
let min_step = 1
let max_step = -1
let code = 0
while code le last_code
  let r_ps = 1e12 * delay_r[code]
  let f_ps = 1e12 * delay_f[code]
  echo "$&code $&r_ps $&f_ps" >> delays.txt
  if code gt 0
    let step_r = delay_r[code] - delay_r[code - 1]
    let step_f = delay_f[code] - delay_f[code - 1]
    if step_r lt min_step
      let min_step = step_r
    end
    if step_f lt min_step
      let min_step = step_f
    end
    if step_r gt max_step
      let max_step = step_r
    end
    if step_f gt max_step
      let max_step = step_f
    end
  end
  let code = code + 1
end
let range_r = delay_r[last_code] - delay_r[0]
let range_f = delay_f[last_code] - delay_f[0]
let last_r = delay_r[last_code] - delay_r[last_code - 1]
let last_f = delay_f[last_code] - delay_f[last_code - 1]

* duty and swing at the trunk on a steady cycle at code 127
let t_steady = final - 4 * period
let trise1 = -1
let tfall1 = -1
let trise2 = -1
meas tran trise1 when v(clk)=$&half rise=1 td=$&t_steady
meas tran tfall1 when v(clk)=$&half fall=1 td=$&trise1
meas tran trise2 when v(clk)=$&half rise=1 td=$&tfall1
if trise1 lt 0 or tfall1 lt 0 or trise2 lt 0
  echo "no steady clk cycle at code 127"
  quit 1
end
let duty = 100 * (tfall1 - trise1) / (trise2 - trise1)
meas tran vmax max v(clk) from=$&trise1 to=$&trise2
meas tran vmin min v(clk) from=$&trise1 to=$&trise2
let swing = vmax - vmin

* ==================================================================
* Strobe path energy at codes 0 and 127
* ==================================================================
* The strobe block (input stage, receiver, swap, line, trunk root and
* toggle) and the lane's two stubs, whose sixteen twins in byte_load
* carry the same load, so the stubs count nine times. A strobe period
* carries sixteen data bits of the byte. Code 0 holds from the fourth
* period to the first switch, and code 127 for the last four periods.
let energy_periods = 4
let code0_end = first_stop
let code0_start = code0_end - energy_periods * period
let code127_start = final - energy_periods * period
let q_path_0 = 1
let q_stub_0 = 1
let q_path_127 = 1
let q_stub_127 = 1
meas tran q_path_0 integ i(vsupply) from=$&code0_start to=$&code0_end
meas tran q_stub_0 integ i(vstub) from=$&code0_start to=$&code0_end
meas tran q_path_127 integ i(vsupply) from=$&code127_start to=$&final
meas tran q_stub_127 integ i(vstub) from=$&code127_start to=$&final
let bits = 16 * energy_periods
let path_0_pj = -1e12 * supply * q_path_0 / bits
let stub_0_pj = -1e12 * supply * 9 * q_stub_0 / bits
let path_127_pj = -1e12 * supply * q_path_127 / bits
let stub_127_pj = -1e12 * supply * 9 * q_stub_127 / bits
echo "strobe block and stubs (pJ/bit): $&path_0_pj and $&stub_0_pj at code 0, $&path_127_pj and $&stub_127_pj at code 127"

* An unconnected supply still carries rshunt's picoamperes, well under
* 1e-9 pJ/bit, and a powered block or stub pair takes over 0.01 pJ/bit.
if path_0_pj lt 1e-3 or stub_0_pj lt 1e-3 or path_127_pj lt 1e-3 or stub_127_pj lt 1e-3
  echo "no strobe supply charge at code 0 or 127"
  quit 1
end
let energy_0 = path_0_pj + stub_0_pj
let energy_127 = path_127_pj + stub_127_pj

let min_step_ps = 1e12 * min_step
let max_step_ps = 1e12 * max_step
let range_ps = 1e12 * range_r
if range_f lt range_r
  let range_ps = 1e12 * range_f
end
let step_last_ps = 1e12 * last_r
if last_f gt last_r
  let step_last_ps = 1e12 * last_f
end
let delay_code0_ps = 1e12 * delay_r[0]
let delay_code127_ps = 1e12 * delay_r[last_code]
let f_code0_ps = 1e12 * delay_f[0]
let f_code127_ps = 1e12 * delay_f[last_code]
echo "clkb edge (F): $&f_code0_ps ps at code 0, $&f_code127_ps ps at code 127"
echo "min_step_ps = $&min_step_ps"
echo "max_step_ps = $&max_step_ps"
echo "range_ps = $&range_ps"
echo "step_last_ps = $&step_last_ps"
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code127_ps = $&delay_code127_ps"
echo "duty_pct = $&duty"
echo "clk_swing_v = $&swing"
echo "strobe_energy_code0_pj_per_bit = $&energy_0"
echo "strobe_energy_code127_pj_per_bit = $&energy_127"
.endc
.end
