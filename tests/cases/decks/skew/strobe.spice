* ------------------------------------------------------------------
* strobe.spice  Behavioural strobe path and capture cell, known skews
* ------------------------------------------------------------------
* Parameters set by the test:
*   strobe_period strobe_start  clock period and start of the strobe
*   clock_gain                  1, or 0 for a strobe that never toggles
*   hop_delay                   each front-end hop and the trunk root
*   stage_rise stage_fall       each line stage, output rising, falling
*   step_rise step_fall         delay added at the line output per unit
*   stub_r stub_f               stub buffers of samplers R and F
*   data_delay                  pad crossing to F's follower crossing
*   f_fall_f f_rise_r f_fall_r  more delay at F's follower, by data edge
*   f_rise_f                    and by the sampler half it falls in
*   fall_f rise_r fall_r rise_f R's follower less F's, by data edge and
*                               by the sampler half it falls in
*   data_gain                   1, or 0 for a pad decision stuck low
*   r_stop f_stop               time from which each follower stays
*                               high and misses every edge
*   ladder_base ladder_step     vref at code 0 and per code
*
* The strobe nodes are functions of time. Their rising crossings come a
* delay after strobe_start and every period from there, their falling
* ones a delay after the half-period points. Delays are node voltages
* in ns.

* Edges are straight for 100 ps and the tests keep every hop longer
* than the decks' 20 ps step limit. A meas with td returns a crossing
* that lies between the first two time points after td by extrapolating
* the next interval, which is right only on a straight edge.
.param edge_time  = 100p
.param comparator = 1000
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
* output, set by the number of units on.
.subckt line_stage rise_in fall_in rise_out fall_out outp outn
brise rise_out 0 v = v(rise_in) + 1g * stage_rise
bfall fall_out 0 v = v(fall_in) + 1g * stage_fall
xwave rise_out fall_out outp outn wave
.ends line_stage

.subckt line_model rise_in fall_in out_rise out_fall outp outn t1 t2 t3 t4 t5
+ t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44
+ t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82
+ t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100
+ t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115
+ t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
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
bout_rise out_rise 0 v = v(r15) + 1g * (stage_rise + v(code) * step_rise)
bout_fall out_fall 0 v = v(f15) + 1g * (stage_fall + v(code) * step_fall)
xout out_rise out_fall outp outn wave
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

* The strobe starts at strobe_start, in the low half of every clock
* that the deck reads.
balive strobe_alive 0 v = clock_gain * u(time - strobe_start)

* front end
xamp  ampp ampn fixed_wave delay={hop_delay}
xrx   rxp rxn   strobe_receiver
bswap swap_at 0 v = 4g * hop_delay
xswap swap_at swap_at swp swn wave

* line
xline swap_at swap_at line_rise line_fall linep linen t1 t2 t3 t4 t5 t6 t7 t8
+ t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46
+ t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65
+ t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84
+ t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102
+ t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117
+ t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 line_model

* trunk root
bclk_rise strobe_clk_rise 0 v = v(line_rise) + 1g * hop_delay
bclk_fall strobe_clk_fall 0 v = v(line_fall) + 1g * hop_delay
xroot strobe_clk_rise strobe_clk_fall clk clkb wave
rdiv clk300 clk300b 1meg
.ends strobe

* The stubs read the trunk delays from the strobe stand-in.
.subckt clock_buffer inp inn outp outn vdd vss params: delay=30p
bstub_rise stub_rise 0 v = v(strobe_clk_rise) + 1g * delay
bstub_fall stub_fall 0 v = v(strobe_clk_fall) + 1g * delay
xwave stub_rise stub_fall outp outn wave
.ends clock_buffer

* ==================================================================
* Capture cell
* ==================================================================
* A crossing detector at the pad starts a timer for each polarity,
* which counts 1 V per ns and is cleared during the other polarity.
* Both followers are timed from it, so their skew does not depend on
* where the detector's time steps fall.
.subckt capture pad vref cal clk clkb rst
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ r f vdd vss
bstate state 0 v = data_gain * tanh(comparator * (v(pad) - v(vref))) + data_gain - 1
brise 0 rise_timer i = 1m * (1 + v(state)) / 2 - 0.2 * v(rise_timer) * (1 - v(state)) / 2
bfall 0 fall_timer i = 1m * (1 - v(state)) / 2 - 0.2 * v(fall_timer) * (1 + v(state)) / 2
crise rise_timer 0 1p
cfall fall_timer 0 1p

* stubs
xstub_r clk clkb ck_r ckb_r vdd vss clock_buffer delay={stub_r}
xstub_f clk clkb ck_f ckb_f vdd vss clock_buffer delay={stub_f}

* followers, delays set by the half the edge is in (ck_r high in R's)
bhalf half 0 v = v(ck_r) / vdd
bf_rise f_rise 0 v = 1g * (data_delay + v(half) * f_rise_r + (1 - v(half)) * f_rise_f)
bf_fall f_fall 0 v = 1g * (data_delay + v(half) * f_fall_r + (1 - v(half)) * f_fall_f)
br_rise r_rise 0 v = v(f_rise) + 1g * (v(half) * rise_r + (1 - v(half)) * rise_f)
br_fall r_fall 0 v = v(f_fall) + 1g * (v(half) * fall_r + (1 - v(half)) * fall_f)
bsp_f sp_f 0 v = time >= f_stop ? vdd : vdd * ((1 + v(state)) / 2 * edge((v(rise_timer) - v(f_rise)) * 1n)
+ + (1 - v(state)) / 2 * (1 - edge((v(fall_timer) - v(f_fall)) * 1n)))
bsn_f sn_f 0 v = vdd - v(sp_f)
bsp_r sp_r 0 v = time >= r_stop ? vdd : vdd * ((1 + v(state)) / 2 * edge((v(rise_timer) - v(r_rise)) * 1n)
+ + (1 - v(state)) / 2 * (1 - edge((v(fall_timer) - v(r_fall)) * 1n)))
bsn_r sn_r 0 v = vdd - v(sp_r)

* latches and retiming, present for the deck's initial conditions
rhold_r hold_r vss 1meg
rhold_f hold_f vss 1meg
rr r vss 1meg
rf f vss 1meg
.ends capture

* ==================================================================
* Drivers, pads and loads
* ==================================================================
.subckt driver in pad vdd vss
bsource source 0 v = v(in)
rout source pad 50
.ends driver

.subckt pad_esd pad vdd vss
rleak pad vss 1g
.ends pad_esd

.subckt source_inverter in out vdd vss
bout out 0 v = v(vdd) - v(in)
.ends source_inverter

* ==================================================================
* Reference ladder
* ==================================================================
* A code line counts as set above half the supply.
.subckt vref_ladder code4 code3 code2 code1 code0 vref vdd vss
bcode code 0 v = 16 * u(v(code4) - v(vdd) / 2) + 8 * u(v(code3) - v(vdd) / 2)
+ + 4 * u(v(code2) - v(vdd) / 2) + 2 * u(v(code1) - v(vdd) / 2) + u(v(code0) - v(vdd) / 2)
bref vref 0 v = ladder_base + v(code) * ladder_step
.ends vref_ladder

.subckt byte_load vref clk clkb clk300 clk300b vdd_other vss
rleak vref vss 1g
.ends byte_load
