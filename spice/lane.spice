* ------------------------------------------------------------------
* lane.spice  Victim DQ, two aggressors, strobe pair and byte blocks
* ------------------------------------------------------------------
.subckt lane
+ dv0 dv1 dv2 dv3 agg_a_even agg_a_odd agg_b_even agg_b_odd
+ clk600 clk600b rst_tx rst_rx cal swap
+ vcode4 vcode3 vcode2 vcode1 vcode0
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96
+ t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112
+ t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ clk300_tx clk300b_tx clk300_rx clk300b_rx
+ q0 q1 q2 q3 w0 w1 w2 w3
+ vdd_tx vdd_rx vdd_stb vdd_agg vss

* ==================================================================
* Memory die
* ==================================================================

* victim and strobe transmitters
xtx_v dv0 dv1 dv2 dv3 clk600 clk600b rst_tx pad_tx_v clk300_tx clk300b_tx vdd_tx vss transmitter
xtx_s clk600 clk600b pad_tx_p pad_tx_n vdd_stb vss strobe_transmitter

* aggressor transmitters
* The neighbours' half-rate streams enter at their 600 MHz selectors,
* the last stage of their serializers, so their edges leave on the same
* clk600 edges as the victim's. The stages before it only add
* simulation time, not coupling.
xsel_a agg_a_even agg_a_odd agg_a clk600 clk600b vdd_agg vss selector
xsel_b agg_b_even agg_b_odd agg_b clk600 clk600b vdd_agg vss selector
xdrv_a agg_a pad_tx_a vdd_agg vss driver
xdrv_b agg_b pad_tx_b vdd_agg vss driver

* near pads
xesd_tx_v pad_tx_v vdd_tx  vss pad_esd
xesd_tx_a pad_tx_a vdd_agg vss pad_esd
xesd_tx_b pad_tx_b vdd_agg vss pad_esd
xesd_tx_p pad_tx_p vdd_stb vss pad_esd
xesd_tx_n pad_tx_n vdd_stb vss pad_esd

* ==================================================================
* Interposer
* ==================================================================
xch_dq  pad_tx_a pad_tx_v pad_tx_b pad_rx_a pad_rx_v pad_rx_b interposer_dq
xch_stb pad_tx_p pad_tx_n pad_rx_p pad_rx_n interposer_strobe

* ==================================================================
* Compute die
* ==================================================================

* aggressor far ends
xesd_rx_a pad_rx_a vdd_agg vss pad_esd
xesd_rx_b pad_rx_b vdd_agg vss pad_esd
xamp_a pad_rx_a vref vss amp_a_p amp_a_n vdd_agg vss input_amp
xamp_b pad_rx_b vref vss amp_b_p amp_b_n vdd_agg vss input_amp

* strobe path and byte toggle
xesd_rx_p pad_rx_p vdd_stb vss pad_esd
xesd_rx_n pad_rx_n vdd_stb vss pad_esd
xstb pad_rx_p pad_rx_n swap rst_rx
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64
+ t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80
+ t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95 t96
+ t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112
+ t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ clk clkb clk300_rx clk300b_rx vdd_stb vss strobe

* reference
xref vcode4 vcode3 vcode2 vcode1 vcode0 vref vdd_stb vss vref_ladder

* victim receiver
xrx pad_rx_v vref cal clk clkb clk300_rx clk300b_rx rst_rx
+ trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0
+ trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0
+ q0 q1 q2 q3 vdd_rx vss receiver

* the other eight lanes of the byte
xbyte vref clk clkb clk300_rx clk300b_rx vdd_agg vss byte_load

* gearbox input register
* Kit flip-flops, as synthesised from the rx gearbox, clocked by the
* byte toggle; they load the 1:4 tree as the logic will.
xgb0 w0 wb0 clk300_rx q0 vdd_rx vdd_rx vss sg13g2_dfrbp_1
xgb1 w1 wb1 clk300_rx q1 vdd_rx vdd_rx vss sg13g2_dfrbp_1
xgb2 w2 wb2 clk300_rx q2 vdd_rx vdd_rx vss sg13g2_dfrbp_1
xgb3 w3 wb3 clk300_rx q3 vdd_rx vdd_rx vss sg13g2_dfrbp_1
.ends lane
