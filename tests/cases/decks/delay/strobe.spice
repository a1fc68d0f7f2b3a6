* ------------------------------------------------------------------
* strobe.spice  Behavioural strobe path with a known delay per code
* ------------------------------------------------------------------
* Parameters set by the test:
*   strobe_period strobe_start  period, and the time delays count from
*   hop_delay                   each front-end hop, the root and a stub
*   stage_rise stage_fall       each line stage, output rising, falling
*   step_rise step_fall         delay added by one unit
*   unit_a unit_b               units with steps of their own
*   rise_a fall_a rise_b fall_b
*   stuck_unit                  unit that stops the line (0 for none)
*   driver_gain                 1, or 0 for drivers that never toggle
*   path_current unit_current   strobe block supply current, and its
*   path_ripple                 growth per unit and ripple at the
*                               strobe frequency
*   stub_current stub_ripple    supply current of each stub buffer
*   driver_current              supply current of each strobe driver
*   other_current               byte_load's supply current
*
* Every node is a function of time. Its rising crossings come a delay
* after strobe_start and every period from there, its falling ones a
* delay after the half-period points. Delays are node voltages in ns.
* The nodes run only while the pad pair swings.

* Edges are straight for 100 ps and the tests keep every hop longer
* than the decks' 20 ps step limit. A meas with td returns a crossing
* that lies between the first two time points after td by extrapolating
* the next interval, which is right only on a straight edge.
.param edge_time = 100p
.global strobe_alive strobe_clk_rise strobe_clk_fall

.func edge(x) {min(max(x / edge_time + 0.5, 0), 1)}
.func since(x) {x - strobe_period * floor(x / strobe_period)}

* ==================================================================
* Clock pair with given delays
* ==================================================================
* Both factors wrap half-way through the low time, where the other one
* is zero.
.subckt wave rise_at fall_at outp outn
bwrap wrap 0 v = (strobe_period / 2 - (v(fall_at) - v(rise_at)) * 1n) / 2
bp outp 0 v = vdd * v(strobe_alive)
+ * edge(since(time - strobe_start - v(rise_at) * 1n + v(wrap)) - v(wrap))
+ * edge(since(strobe_start + strobe_period / 2 + v(fall_at) * 1n - time + v(wrap)) - v(wrap))
bn outn 0 v = vdd - v(outp)
.ends wave

.subckt fixed_wave outp outn params: delay=10p
bat at 0 v = delay * 1g
xwave at at outp outn wave
.ends fixed_wave

* ==================================================================
* Delay line
* ==================================================================
* The stages have fixed delays and the code delay sits at the line
* output, set by the number of units on. The deck switches units in
* order, so that number is the code.
.subckt line_stage rise_in fall_in rise_out fall_out outp outn
brise rise_out 0 v = v(rise_in) + 1g * stage_rise
bfall fall_out 0 v = v(fall_in) + 1g * stage_fall
xwave rise_out fall_out outp outn wave
bmp mp 0 v = v(outp)
bmn mn 0 v = v(outn)
.ends line_stage

.subckt line_model rise_in fall_in out_rise out_fall outp outn code_out t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
+ t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29
+ t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67
+ t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86
+ t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104
+ t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119
+ t120 t121 t122 t123 t124 t125 t126 t127
bcode code 0 v = (
+   v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12)
+ + v(t13) + v(t14) + v(t15) + v(t16) + v(t17) + v(t18) + v(t19) + v(t20) + v(t21) + v(t22) + v(t23) + v(t24)
+ + v(t25) + v(t26) + v(t27) + v(t28) + v(t29) + v(t30) + v(t31) + v(t32) + v(t33) + v(t34) + v(t35) + v(t36)
+ + v(t37) + v(t38) + v(t39) + v(t40) + v(t41) + v(t42) + v(t43) + v(t44) + v(t45) + v(t46) + v(t47) + v(t48)
+ + v(t49) + v(t50) + v(t51) + v(t52) + v(t53) + v(t54) + v(t55) + v(t56) + v(t57) + v(t58) + v(t59) + v(t60)
+ + v(t61) + v(t62) + v(t63) + v(t64) + v(t65) + v(t66) + v(t67) + v(t68) + v(t69) + v(t70) + v(t71) + v(t72)
+ + v(t73) + v(t74) + v(t75) + v(t76) + v(t77) + v(t78) + v(t79) + v(t80) + v(t81) + v(t82) + v(t83) + v(t84)
+ + v(t85) + v(t86) + v(t87) + v(t88) + v(t89) + v(t90) + v(t91) + v(t92) + v(t93) + v(t94) + v(t95) + v(t96)
+ + v(t97) + v(t98) + v(t99) + v(t100) + v(t101) + v(t102) + v(t103) + v(t104) + v(t105) + v(t106) + v(t107) + v(t108)
+ + v(t109) + v(t110) + v(t111) + v(t112) + v(t113) + v(t114) + v(t115) + v(t116) + v(t117) + v(t118) + v(t119) + v(t120)
+ + v(t121) + v(t122) + v(t123) + v(t124) + v(t125) + v(t126) + v(t127)) / vdd
brise rise 0 v = 1g * (v(code) * step_rise
+ + u(v(code) - unit_a + 0.5) * (rise_a - step_rise)
+ + u(v(code) - unit_b + 0.5) * (rise_b - step_rise))
+ + ({stuck_unit > 0 ? 100 : 0}) * u(v(code) - stuck_unit + 0.5)
bfall fall 0 v = 1g * (v(code) * step_fall
+ + u(v(code) - unit_a + 0.5) * (fall_a - step_fall)
+ + u(v(code) - unit_b + 0.5) * (fall_b - step_fall))
+ + ({stuck_unit > 0 ? 100 : 0}) * u(v(code) - stuck_unit + 0.5)

* The code delay is held from the moment the edge reaches the line
* output until the next edge of that polarity leaves, so a unit
* switched behind an edge does not move it. Tracking takes 10 ps.
bhold_rise 0 hold_rise i = (v(rise) - v(hold_rise))
+ * (1 - tanh(1e12 * (since(time - strobe_start) - v(r16) * 1n))) / 2
bhold_fall 0 hold_fall i = (v(fall) - v(hold_fall))
+ * (1 - tanh(1e12 * (since(time - strobe_start - strobe_period / 2) - v(f16) * 1n))) / 2
chold_rise hold_rise 0 10p
chold_fall hold_fall 0 10p

xs1 rise_in fall_in r1 f1 p1 n1 line_stage
xs2 r1 f1 r2 f2 p2 n2 line_stage
xs3 r2 f2 r3 f3 p3 n3 line_stage
xs4 r3 f3 r4 f4 p4 n4 line_stage
xs5 r4 f4 r5 f5 p5 n5 line_stage
xs6 r5 f5 r6 f6 p6 n6 line_stage
xs7 r6 f6 r7 f7 p7 n7 line_stage
xs8 r7 f7 r8 f8 p8 n8 line_stage
xs9 r8 f8 r9 f9 p9 n9 line_stage
xs10 r9 f9 r10 f10 p10 n10 line_stage
xs11 r10 f10 r11 f11 p11 n11 line_stage
xs12 r11 f11 r12 f12 p12 n12 line_stage
xs13 r12 f12 r13 f13 p13 n13 line_stage
xs14 r13 f13 r14 f14 p14 n14 line_stage
xs15 r14 f14 r15 f15 p15 n15 line_stage
xs16 r15 f15 r16 f16 p16 n16 line_stage
bout_rise out_rise 0 v = v(r16) + v(hold_rise)
bout_fall out_fall 0 v = v(f16) + v(hold_fall)
xout out_rise out_fall outp outn wave
bcode_out code_out 0 v = v(code)
.ends line_model

* ==================================================================
* Strobe path
* ==================================================================
.subckt strobe_receiver outp outn
xfirst  dp dn     fixed_wave delay={2 * hop_delay}
xsecond outp outn fixed_wave delay={3 * hop_delay}
.ends strobe_receiver

.subckt strobe stbp stbn swap rst t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70
+ t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89
+ t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106
+ t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121
+ t122 t123 t124 t125 t126 t127 clk clkb clk300 clk300b vdds vss

* The deck interpolates the pad crossing between time points. A
* capacitor on a steep function of the pad pair makes the time step
* control put points close around every crossing.
bsense sense 0 v = tanh(50 * (v(stbp) - v(stbn)))
csense sense 0 1p

* pad swing detector, about 0.3 ns to rise
bswing 0 swing i = 1m * (abs(v(stbp) - v(stbn)) - v(swing))
cswing swing 0 0.3p
balive strobe_alive 0 v = min(max((v(swing) - 0.15) / 0.1, 0), 1)

* front end
xamp  ampp ampn fixed_wave delay={hop_delay}
xrx   rxp rxn   strobe_receiver
bswap swap_at 0 v = 4g * hop_delay
xswap swap_at swap_at swp swn wave

* line
xline swap_at swap_at line_rise line_fall linep linen code t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13
+ t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51
+ t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69 t70
+ t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89
+ t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106
+ t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121
+ t122 t123 t124 t125 t126 t127 line_model

* trunk root
bclk_rise strobe_clk_rise 0 v = v(line_rise) + 1g * hop_delay
bclk_fall strobe_clk_fall 0 v = v(line_fall) + 1g * hop_delay
xroot strobe_clk_rise strobe_clk_fall clk clkb wave
rdiv clk300 clk300b 1meg

* supply current, with a ripple that whole strobe periods cancel
bpath vdds vss i = path_current + unit_current * v(code)
+ + path_ripple * sin(6.283185307179586 * (time - strobe_start) / strobe_period)
.ends strobe

* The stubs read the trunk delays from the strobe stand-in.
.subckt clock_buffer inp inn outp outn vdd vss
bstub_rise stub_rise 0 v = v(strobe_clk_rise) + 1g * hop_delay
bstub_fall stub_fall 0 v = v(strobe_clk_fall) + 1g * hop_delay
xwave stub_rise stub_fall outp outn wave
bsupply vdd vss i = stub_current
+ + stub_ripple * sin(6.283185307179586 * (time - strobe_start) / strobe_period)
.ends clock_buffer

* ==================================================================
* Drivers, pads and loads
* ==================================================================
.subckt driver in pad vdd vss
bsource source 0 v = driver_gain * v(in)
rout source pad 50
bsupply vdd vss i = driver_current
.ends driver

.subckt pad_esd pad vdd vss
rleak pad vss 1g
.ends pad_esd

.subckt rppd plus minus body w=0.5u l=19.2u m=1 b=0
rbody plus minus {260 * l / w / m}
.ends rppd

.subckt byte_load vref clk clkb clk300 clk300b vdd_other vss
rleak vref vss 1g
bsupply vdd_other vss i = other_current
.ends byte_load
