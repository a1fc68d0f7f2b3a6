* ------------------------------------------------------------------
* delay_line.spice  Sixteen-stage switched-load strobe delay line
* ------------------------------------------------------------------

.subckt delay_line inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12
+ t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50
+ t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68 t69
+ t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88
+ t89 t90 t91 t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105
+ t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120
+ t121 t122 t123 t124 t125 t126 t127 vdd vss

* Unit k sits on stage (k-1) mod 16, so consecutive codes walk along the
* line and no stage carries more than one unit above any other.
* The 128th unit (stage 16, load[7]) is held off at vss. It keeps the last
* node loaded like every other node, so all stages have equal delay.

* ------------------------------------------------------------------
* Stages
* ------------------------------------------------------------------
xs1 inp inn p1 n1 t113 t97 t81 t65 t49 t33 t17 t1 vdd vss delay_stage
xs2 p1 n1 p2 n2 t114 t98 t82 t66 t50 t34 t18 t2 vdd vss delay_stage
xs3 p2 n2 p3 n3 t115 t99 t83 t67 t51 t35 t19 t3 vdd vss delay_stage
xs4 p3 n3 p4 n4 t116 t100 t84 t68 t52 t36 t20 t4 vdd vss delay_stage
xs5 p4 n4 p5 n5 t117 t101 t85 t69 t53 t37 t21 t5 vdd vss delay_stage
xs6 p5 n5 p6 n6 t118 t102 t86 t70 t54 t38 t22 t6 vdd vss delay_stage
xs7 p6 n6 p7 n7 t119 t103 t87 t71 t55 t39 t23 t7 vdd vss delay_stage
xs8 p7 n7 p8 n8 t120 t104 t88 t72 t56 t40 t24 t8 vdd vss delay_stage
xs9 p8 n8 p9 n9 t121 t105 t89 t73 t57 t41 t25 t9 vdd vss delay_stage
xs10 p9 n9 p10 n10 t122 t106 t90 t74 t58 t42 t26 t10 vdd vss delay_stage
xs11 p10 n10 p11 n11 t123 t107 t91 t75 t59 t43 t27 t11 vdd vss delay_stage
xs12 p11 n11 p12 n12 t124 t108 t92 t76 t60 t44 t28 t12 vdd vss delay_stage
xs13 p12 n12 p13 n13 t125 t109 t93 t77 t61 t45 t29 t13 vdd vss delay_stage
xs14 p13 n13 p14 n14 t126 t110 t94 t78 t62 t46 t30 t14 vdd vss delay_stage
xs15 p14 n14 p15 n15 t127 t111 t95 t79 t63 t47 t31 t15 vdd vss delay_stage
xs16 p15 n15 outp outn vss t112 t96 t80 t64 t48 t32 t16 vdd vss delay_stage

.ends delay_line
