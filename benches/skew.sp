half-to-half skew of the capture cell at the first and last code
* ------------------------------------------------------------------
* skew.sp  Data and strobe skew between the two capture halves
* ------------------------------------------------------------------
.include spice/ff_ms.spice
.include spice/ff_msm.spice
.include spice/toggle.spice
.include spice/splitter.spice
.include spice/capture.spice
.include spice/delay_line.spice
.include spice/strobe.spice
.include spice/byte_load.spice
.include benches/sources.spice
.include benches/ref_codes.spice

.param period = 1.6667n
.csparam supply_level = {vdd}
.csparam strobe_period = {period}

* A floating unit-cap node (switch off) has only junction leakage to
* ground, and the operating point fails without a shunt.
.option rshunt = 1e12

* The plain Newton operating point fails on this deck, so the solver
* starts with gmin stepping, which saves about 2 s.
.option noopiter

* ==================================================================
* Supplies and static controls
* ==================================================================
vsupply vdd_stb   0 {vdd}
vrx     vdd_rx    0 {vdd}
vother  vdd_other 0 {vdd}
vlo     lo        0 0
vhi     hi        0 {vdd}
vswap   swap      0 0
vrst    rst       0 0

* reference ladder at the trained code
* Register outputs drive the five code lines, each source holding the
* complement of its line. The control section sets the code that the
* logic trains at this corner before the operating point, so vref
* starts settled.
vbit4 bit4_src 0 0
vbit3 bit3_src 0 0
vbit2 bit2_src 0 0
vbit1 bit1_src 0 0
vbit0 bit0_src 0 0
xbit4 bit4_src code4 vdd_stb 0 source_inverter
xbit3 bit3_src code3 vdd_stb 0 source_inverter
xbit2 bit2_src code2 vdd_stb 0 source_inverter
xbit1 bit1_src code1 vdd_stb 0 source_inverter
xbit0 bit0_src code0 vdd_stb 0 source_inverter
xref code4 code3 code2 code1 code0 vref vdd_stb 0 vref_ladder

* thermometer code, all units on (code 127) until the control section
* switches them off
vt1   t1 0 {vdd}
vt2   t2 0 {vdd}
vt3   t3 0 {vdd}
vt4   t4 0 {vdd}
vt5   t5 0 {vdd}
vt6   t6 0 {vdd}
vt7   t7 0 {vdd}
vt8   t8 0 {vdd}
vt9   t9 0 {vdd}
vt10  t10 0 {vdd}
vt11  t11 0 {vdd}
vt12  t12 0 {vdd}
vt13  t13 0 {vdd}
vt14  t14 0 {vdd}
vt15  t15 0 {vdd}
vt16  t16 0 {vdd}
vt17  t17 0 {vdd}
vt18  t18 0 {vdd}
vt19  t19 0 {vdd}
vt20  t20 0 {vdd}
vt21  t21 0 {vdd}
vt22  t22 0 {vdd}
vt23  t23 0 {vdd}
vt24  t24 0 {vdd}
vt25  t25 0 {vdd}
vt26  t26 0 {vdd}
vt27  t27 0 {vdd}
vt28  t28 0 {vdd}
vt29  t29 0 {vdd}
vt30  t30 0 {vdd}
vt31  t31 0 {vdd}
vt32  t32 0 {vdd}
vt33  t33 0 {vdd}
vt34  t34 0 {vdd}
vt35  t35 0 {vdd}
vt36  t36 0 {vdd}
vt37  t37 0 {vdd}
vt38  t38 0 {vdd}
vt39  t39 0 {vdd}
vt40  t40 0 {vdd}
vt41  t41 0 {vdd}
vt42  t42 0 {vdd}
vt43  t43 0 {vdd}
vt44  t44 0 {vdd}
vt45  t45 0 {vdd}
vt46  t46 0 {vdd}
vt47  t47 0 {vdd}
vt48  t48 0 {vdd}
vt49  t49 0 {vdd}
vt50  t50 0 {vdd}
vt51  t51 0 {vdd}
vt52  t52 0 {vdd}
vt53  t53 0 {vdd}
vt54  t54 0 {vdd}
vt55  t55 0 {vdd}
vt56  t56 0 {vdd}
vt57  t57 0 {vdd}
vt58  t58 0 {vdd}
vt59  t59 0 {vdd}
vt60  t60 0 {vdd}
vt61  t61 0 {vdd}
vt62  t62 0 {vdd}
vt63  t63 0 {vdd}
vt64  t64 0 {vdd}
vt65  t65 0 {vdd}
vt66  t66 0 {vdd}
vt67  t67 0 {vdd}
vt68  t68 0 {vdd}
vt69  t69 0 {vdd}
vt70  t70 0 {vdd}
vt71  t71 0 {vdd}
vt72  t72 0 {vdd}
vt73  t73 0 {vdd}
vt74  t74 0 {vdd}
vt75  t75 0 {vdd}
vt76  t76 0 {vdd}
vt77  t77 0 {vdd}
vt78  t78 0 {vdd}
vt79  t79 0 {vdd}
vt80  t80 0 {vdd}
vt81  t81 0 {vdd}
vt82  t82 0 {vdd}
vt83  t83 0 {vdd}
vt84  t84 0 {vdd}
vt85  t85 0 {vdd}
vt86  t86 0 {vdd}
vt87  t87 0 {vdd}
vt88  t88 0 {vdd}
vt89  t89 0 {vdd}
vt90  t90 0 {vdd}
vt91  t91 0 {vdd}
vt92  t92 0 {vdd}
vt93  t93 0 {vdd}
vt94  t94 0 {vdd}
vt95  t95 0 {vdd}
vt96  t96 0 {vdd}
vt97  t97 0 {vdd}
vt98  t98 0 {vdd}
vt99  t99 0 {vdd}
vt100 t100 0 {vdd}
vt101 t101 0 {vdd}
vt102 t102 0 {vdd}
vt103 t103 0 {vdd}
vt104 t104 0 {vdd}
vt105 t105 0 {vdd}
vt106 t106 0 {vdd}
vt107 t107 0 {vdd}
vt108 t108 0 {vdd}
vt109 t109 0 {vdd}
vt110 t110 0 {vdd}
vt111 t111 0 {vdd}
vt112 t112 0 {vdd}
vt113 t113 0 {vdd}
vt114 t114 0 {vdd}
vt115 t115 0 {vdd}
vt116 t116 0 {vdd}
vt117 t117 0 {vdd}
vt118 t118 0 {vdd}
vt119 t119 0 {vdd}
vt120 t120 0 {vdd}
vt121 t121 0 {vdd}
vt122 t122 0 {vdd}
vt123 t123 0 {vdd}
vt124 t124 0 {vdd}
vt125 t125 0 {vdd}
vt126 t126 0 {vdd}
vt127 t127 0 {vdd}

* ==================================================================
* Strobe drivers, 3 mm wires and pads
* ==================================================================
vclkp  clkp_src 0 pulse(0 {vdd} 0.3n 50p 50p {period/2-50p} {period})
vclkn  clkn_src 0 pulse({vdd} 0 0.3n 50p 50p {period/2-50p} {period})
xdrvp  clkp_src drvp vdd_stb 0 driver
xdrvn  clkn_src drvn vdd_stb 0 driver

* Six RC sections of 181 ohm/mm and 0.14 pF/mm with the 150 fF pad at
* each end stand in for the interposer wire.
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
* Data: driver, 3 mm wire and pad
* ==================================================================
* The driver's input is stepped by the control section, so that each
* data edge reaches the followers mid-way between the two samplers'
* clock edges, where training puts it.
vdata  data_src 0 0
xdrvd  data_src drvd vdd_stb 0 driver
xwired drvd pad wire3mm
xesdd  pad vdd_rx 0 pad_esd

* ==================================================================
* Strobe path, capture cell and the byte's other eight lanes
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

xdut pad vref lo clk clkb rst
+ lo lo lo lo lo lo
+ lo lo lo lo lo lo
+ r f vdd_rx 0 capture
* retimed outputs to the 1:4 tree, 20 um away
cw_r r 0 4f
cw_f f 0 4f

xbyte vref clk clkb clk300 clk300b vdd_other 0 byte_load

* The cross-coupled pairs in the receiver, line and trunk each have a
* metastable operating point. The values below are the state that the
* pads set just after time zero, and they keep the solver off the
* balanced one. The SR latches start reset, as their samplers have not
* evaluated.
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
.ic v(xdut.hold_r)=0 v(xdut.hold_f)=0

* Both strobe pads start at mid-supply, their mean once the strobe runs,
* and are released at time zero. Started from the drivers' own levels,
* the dividers of the strobe input_amp took about 25 ns to settle, and
* the third clk edge read 4.4 ps less strobe skew than the settled one
* at typ, against about 1.2 ps from mid-supply.
.ic v(stbp)={vdd/2} v(stbn)={vdd/2}

.control
set num_threads=1
set supply_text = "$&supply_level"
set period_text = "$&strobe_period"

* nodes that the measures read
save v(xdut.ck_r) v(xdut.ckb_f) v(xdut.sp_r) v(xdut.sn_r) v(xdut.sp_f)
save v(xdut.sn_f) v(xs.swp) v(xs.swn) v(xs.linep) v(xs.linen) v(vref)
let stage = 1
while stage lt 16
  save v(xs.xline.p$&stage) v(xs.xline.n$&stage)
  let stage = stage + 1
end

* ==================================================================
* Reference code of this corner
* ==================================================================
* The corner is known by its supply and temperature, and its code is
* the one the logic trains on that corner's lane table. The crossed
* corners have no tables and take the code of the corner with their
* supply and temperature (slow_hot's or fast_cold's).
if $?temp
  let deck_temp = $temp
else
  echo "no circuit temperature"
  quit 1
end
let supply = $supply_text
let ref_code = -1
let corner = 1
while corner le ref_corners
  let corner_supply = ref_supply_$&corner
  let corner_temp = ref_temp_$&corner
  if abs(corner_supply - supply) lt 1e-3 and abs(corner_temp - deck_temp) lt 0.5
    let ref_code = ref_code_$&corner
  end
  let corner = corner + 1
end
if ref_code lt 0 or ref_code gt 31
  echo "no trained reference code for $supply_text V and $temp C"
  quit 1
end
let bit = 0
let weight = 1
while bit lt 5
  if floor(ref_code / weight) % 2 eq 1
    alter vbit$&bit dc = 0
  else
    alter vbit$&bit dc = $&supply
  end
  let bit = bit + 1
  let weight = 2 * weight
end
set code_text = "$&ref_code"

* ==================================================================
* Code 127 from the start, then code 0 in the same transient
* ==================================================================
* The run starts at code 127 and drops to code 0 after its measures,
* because a unit switched off leaves no stale charge on a line node.
* The data edges fall in the code-127 part, as the data path needs only
* running sampler clocks. A first data edge, long before the clocks
* arrive, gives the pad-to-follower delay that places them.
stop when time = 0.5n
tran 10p 40n 0 20p
let supply = $supply_text
let period = $period_text
let half = supply / 2
alter vdata dc = $&supply
let t_probe = time[length(time) - 1]

* first clk edge at sampler R, polled a quarter period at a time
let t_first = -1
let t_poll = 3e-9
while t_first lt 0
  stop when time = $&t_poll
  resume
  let t_r = -1
  meas tran t_r when v(xdut.ck_r)=$&half rise=1
  if t_r gt 0
    let t_first = t_r
  end
  let t_poll = t_poll + period / 4
  if t_poll gt 25e-9
    echo "no clk edge at sampler R at code 127"
    quit 1
  end
end

* pad-to-follower delay of the data path, from the first edge
let t_cross = -1
meas tran t_cross when v(xdut.sp_r)=v(xdut.sn_r) rise=1
if t_cross lt 0 or t_cross gt t_first
  echo "first data edge not at the followers before the clocks"
  quit 1
end
let path = t_cross - t_probe

* ------------------------------------------------------------------
* Four data edges
* ------------------------------------------------------------------
* Each edge reaches the followers at the centre of a half of the clock
* period, from the first F half that the data path can still reach:
* falling in F's half (F evaluating, R in precharge), rising in R's,
* falling in R's and rising in F's. The code changes once the last
* edge has crossed at both followers.
let now = time[length(time) - 1]
let centre = t_first + 0.75 * period
while centre - path lt now + 50e-12
  let centre = centre + period
end
let edges = 0 * vector(4)
compose offsets values 0 0.5 1.5 2
let edge = 0
while edge lt 4
  let edges[edge] = centre + offsets[edge] * period
  let step_at = edges[edge] - path
  stop when time = $&step_at
  resume
  if edge % 2 eq 0
    alter vdata dc = 0
  else
    alter vdata dc = $&supply
  end
  let edge = edge + 1
end
let t_end = edges[3] + period / 8
stop when time = $&t_end
resume

* crossings of each follower on each edge
* An edge more than an eighth of a period from the centre of its half
* would be paired with the wrong sampler, so the deck stops there.
let cross_r = 0 * vector(4)
let cross_f = 0 * vector(4)
let data_skew = 0 * vector(4)
let placed = 0
let edge = 0
while edge lt 4
  let t_from = edges[edge] - period / 4
  let t_rr = -1
  let t_ff = -1
  meas tran t_rr when v(xdut.sp_r)=v(xdut.sn_r) cross=1 td=$&t_from
  meas tran t_ff when v(xdut.sp_f)=v(xdut.sn_f) cross=1 td=$&t_from
  if t_rr lt 0 or t_ff lt 0 or abs(t_rr - t_ff) gt period / 8
    echo "data edge $&edge not found at both followers"
    quit 1
  end
  if abs(t_rr - edges[edge]) gt period / 8 or abs(t_ff - edges[edge]) gt period / 8
    echo "data edge $&edge not in the middle of its half"
    quit 1
  end
  if abs(t_rr - edges[edge]) gt abs(placed)
    let placed = t_rr - edges[edge]
  end
  if abs(t_ff - edges[edge]) gt abs(placed)
    let placed = t_ff - edges[edge]
  end
  let cross_r[edge] = t_rr
  let cross_f[edge] = t_ff
  let data_skew[edge] = t_rr - t_ff
  let edge = edge + 1
end
let d0 = data_skew[0]
let d1 = data_skew[1]
let d2 = data_skew[2]
let d3 = data_skew[3]
set data0_text = "$&d0"
set data1_text = "$&d1"
set data2_text = "$&d2"
set data3_text = "$&d3"

* eye centres, each the mean of both polarities in both halves
let centre_skew = mean(cross_r) - mean(cross_f)
set centre_text = "$&centre_skew"
set placed_text = "$&placed"

* reference over the data edges
let t_from = edges[0] - period / 4
let vref_level = -1
meas tran vref_level avg v(vref) from=$&t_from to=$&t_end
if vref_level le 0
  echo "no positive vref over the data edges"
  quit 1
end
set vref_text = "$&vref_level"

* ------------------------------------------------------------------
* Strobe skew at code 127
* ------------------------------------------------------------------
* clkb at sampler F's pin against clk at sampler R's, less half a
* period, on the third clk edge, as the first comes through narrowed
let t_r = -1
let t_f = -1
while t_f lt 0
  meas tran t_r when v(xdut.ck_r)=$&half rise=3
  if t_r gt 0
    meas tran t_f when v(xdut.ckb_f)=$&half rise=1 td=$&t_r
  end
  if t_f lt 0
    let t_poll = time[length(time) - 1] + period / 4
    if t_poll gt 25e-9
      echo "no steady sampler clocks at code 127"
      quit 1
    end
    stop when time = $&t_poll
    resume
  end
end
if abs(t_f - t_r - period / 2) gt period / 8
  echo "F clock edge not half a period after R's at code 127"
  quit 1
end
let skew_now = (t_f - t_r) - period / 2
set strobe127_text = "$&skew_now"

* ------------------------------------------------------------------
* Strobe skew at code 0
* ------------------------------------------------------------------
* Every unit is switched off at once, and the edges already in the line
* come out early. The edge measured is the first clk edge to enter the
* line an eighth of a period after the switch, followed stage by stage
* to sampler R (each stage passes it well inside a period), with the
* clkb edge half a period behind it.
let t_switch = time[length(time) - 1]
let unit = 1
while unit le 127
  alter vt$&unit dc = 0
  let unit = unit + 1
end
let t_from = t_switch + period / 8
let t_poll = t_from + period + 50e-12
stop when time = $&t_poll
resume
let t_in = -1
meas tran t_in when v(xs.swp)=v(xs.swn) rise=1 td=$&t_from
if t_in lt 0
  echo "no clk edge into the line after the code switch"
  quit 1
end
let t_hop = t_in
let t_r0 = -1
let hop = 1
while hop le 18
  let t_r = -1
  let t_f = -1
  if hop lt 16
    meas tran t_r when v(xs.xline.p$&hop)=v(xs.xline.n$&hop) rise=1 td=$&t_hop
  end
  if hop eq 16
    meas tran t_r when v(xs.linep)=v(xs.linen) rise=1 td=$&t_hop
  end
  if hop eq 17
    meas tran t_r when v(xdut.ck_r)=$&half rise=1 td=$&t_hop
  end
  if hop eq 18
    meas tran t_f when v(xdut.ckb_f)=$&half rise=1 td=$&t_hop
    let t_r = t_f
  end
  if t_r gt 0
    if hop eq 17
      let t_r0 = t_r
    end
    let t_hop = t_r
    let hop = hop + 1
  else
    let t_poll = time[length(time) - 1] + period / 4
    if t_poll gt 40e-9
      echo "code 0 edge lost at hop $&hop"
      quit 1
    end
    stop when time = $&t_poll
    resume
  end
end
let t_f0 = t_hop
let skew_now = (t_f0 - t_r0) - period / 2
if abs(skew_now) gt period / 8
  echo "F clock edge not half a period after R's at code 0"
  quit 1
end
set strobe0_text = "$&skew_now"

* ==================================================================
* Figures
* ==================================================================
let fall_f_ps = 1e12 * $data0_text
let rise_r_ps = 1e12 * $data1_text
let fall_r_ps = 1e12 * $data2_text
let rise_f_ps = 1e12 * $data3_text
let centre_ps = 1e12 * $centre_text
let strobe0_ps = 1e12 * $strobe0_text
let strobe127_ps = 1e12 * $strobe127_text
let vref_mv = 1e3 * $vref_text
let placed_ps = 1e12 * $placed_text
echo "reference code $code_text, vref $&vref_mv mV"
echo "farthest follower crossing from the centre of its half: $&placed_ps ps"
echo "data skew R-F, falling: $&fall_r_ps ps in R's half, $&fall_f_ps ps in F's"
echo "data skew R-F, rising: $&rise_r_ps ps in R's half, $&rise_f_ps ps in F's"
echo "data skew R-F of the eye centres: $&centre_ps ps"
echo "strobe skew F-R less half a period: $&strobe0_ps ps (code 0), $&strobe127_ps ps (code 127)"

* worst single edge, reported only
let edge_ps = abs(fall_r_ps)
if abs(rise_f_ps) gt edge_ps
  let edge_ps = abs(rise_f_ps)
end
if abs(rise_r_ps) gt edge_ps
  let edge_ps = abs(rise_r_ps)
end
if abs(fall_f_ps) gt edge_ps
  let edge_ps = abs(fall_f_ps)
end

let data_ps = abs(centre_ps)
let strobe_ps = abs(strobe0_ps)
if abs(strobe127_ps) gt strobe_ps
  let strobe_ps = abs(strobe127_ps)
end

* Data and strobe skew are added as magnitudes, so neither can hide
* the other.
let combined = data_ps + strobe_ps
echo "ref_code = $code_text"
echo "vref_mv = $&vref_mv"
echo "data_edge_ps = $&edge_ps"
echo "data_centre_ps = $&data_ps"
echo "strobe_skew_ps = $&strobe_ps"
echo "combined_ps = $&combined"
.endc
.end
