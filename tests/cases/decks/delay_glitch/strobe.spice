* ------------------------------------------------------------------
* strobe.spice  Behavioural strobe path that can glitch on unit 65
* ------------------------------------------------------------------
* Parameters set by the test:
*   strobe_period strobe_start  clock period and start of the strobe
*   clock_gain                  1, or 0 for a strobe that never toggles
*   trunk_gain                  1, or 0 for a trunk stuck low
*   trunk_stop                  1 for a trunk that stops low once unit 65
*                               is first switched on, else 0
*   hop_delay stage_delay       each front-end hop and root, each stage
*   glitch                      1 for a glitch when unit 65 switches on
*                               with stage 1 low, else 0
*
* The strobe nodes are functions of time. Their rising crossings come a
* delay after strobe_start and every period from there, their falling
* ones a delay after the half-period points. Delays are node voltages
* in ns.

* Edges are straight for 100 ps and the tests keep every hop longer
* than the decks' 20 ps step limit. A meas with td returns a crossing
* that lies between the first two time points after td by extrapolating
* the next interval, which is right only on a straight edge.
.param edge_time = 100p
.global strobe_alive

.func edge(x) {min(max(x / edge_time + 0.5, 0), 1)}
.func since(x) {x - strobe_period * floor(x / strobe_period)}
.func above(x) {(1 + tanh(x / 10m)) / 2}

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
.subckt line_stage rise_in fall_in rise_out fall_out outp outn
brise rise_out 0 v = v(rise_in) + 1g * stage_delay
bfall fall_out 0 v = v(fall_in) + 1g * stage_delay
xwave rise_out fall_out outp outn wave
.ends line_stage

* Stage 1 and its unit 65 wire (load 4), 20 fF of gate
* The glitch comes once a copy of the wire, 250 ps behind it, is
* between a third and two thirds of the supply on the way up, which
* keeps it clear of the edges at the inner node and at the trunk. It
* turns the inner node and the trunk over while it lasts.
.subckt first_stage rise_in fall_in rise_out fall_out outp outn load4 glitch_on
brise rise_out 0 v = v(rise_in) + 1g * stage_delay
bfall fall_out 0 v = v(fall_in) + 1g * stage_delay
xwave rise_out fall_out outp outn wave
cload load4 0 20f
rlag load4 lag 12.5k
clag lag 0 20f
bglitch glitch_on 0 v = glitch * above(v(lag) - vdd / 3) * above(2 * vdd / 3 - v(lag))
+ * above(v(load4) - v(lag)) * above(vdd / 2 - v(outp))
bmp mp 0 v = v(outp) + v(glitch_on) * (vdd - 2 * v(outp))
.ends first_stage

.subckt line_model rise_in fall_in out_rise out_fall outp outn load65 glitch_on
xs1 rise_in fall_in r1 f1 p1 n1 load65 glitch_on first_stage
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
xs16 r15 f15 r16 f16 outp outn line_stage
bout_rise out_rise 0 v = v(r16)
bout_fall out_fall 0 v = v(f16)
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

* The strobe starts at strobe_start.
balive strobe_alive 0 v = clock_gain * u(time - strobe_start)

* front end
xamp  ampp ampn fixed_wave delay={hop_delay}
xrx   rxp rxn   strobe_receiver
bswap swap_at 0 v = 4g * hop_delay
xswap swap_at swap_at swp swn wave

* line, which reads only unit 65
xline swap_at swap_at line_rise line_fall linep linen t65 glitch_on line_model

* trunk root
brr root_rise 0 v = v(line_rise) + 1g * hop_delay
brf root_fall 0 v = v(line_fall) + 1g * hop_delay
xroot root_rise root_fall root rootb wave
* stop latch, charged while unit 65 is on and never cleared
bstop 0 stop i = 1m * trunk_stop * above(v(t65) - vdd / 2)
cstop stop 0 1p
brun run 0 v = trunk_gain * above(0.5 - v(stop))
bclk clk 0 v = v(run) * (v(root) + v(glitch_on) * (vdd - 2 * v(root)))
bclkb clkb 0 v = v(run) * (vdd - v(clk))
rdiv clk300 clk300b 1meg
.ends strobe

* The stubs pass the trunk through.
.subckt clock_buffer inp inn outp outn vdd vss
bp outp 0 v = v(inp)
bn outn 0 v = v(inn)
.ends clock_buffer

* ==================================================================
* Kit transistors of the wire driver, as switches
* ==================================================================
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1 m=1
bon d s i = 1m * m * (v(d) - v(s)) * (1 + tanh((v(g) - v(s) - 0.5) / 50m)) / 2
.ends sg13_lv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1 m=1
bon d s i = 1m * m * (v(d) - v(s)) * (1 + tanh((v(s) - v(g) - 0.5) / 50m)) / 2
.ends sg13_lv_pmos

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

.subckt rppd plus minus body w=0.5u l=19.2u m=1 b=0
rbody plus minus {260 * l / w / m}
.ends rppd

.subckt byte_load vref clk clkb clk300 clk300b vdd_other vss
rleak vref vss 1g
.ends byte_load
