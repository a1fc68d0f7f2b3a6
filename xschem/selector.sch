v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {selector.sch  Clocked 2:1 CMOS multiplexer} -200 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a stack, 1.6u against the 1u NMOS stack} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {a enabled while clkb is low} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a enabled while clk is high, 1u for a 110 ps clk to y at slow_hot} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {a stack, same width as the clock device} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {b stack, mirror of the a side} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {b enabled while clk is low} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b enabled while clkb is high} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {b stack, mirror of the a side} 1870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output, drives the 2.4u predriver input or 12 latch clocks} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output, half the PMOS width for equal edges} 670 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=cw_y m=1 value=4f}
T {20 um to the next stage} 30 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pa}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=pa}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=yb}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=yb}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=na}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=na}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=a}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=pb}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=b}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=yb}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=yb}
C {lab_pin.sym} 1220 230 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=clkb}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1820 170 0 1 {name=l29 lab=nb}
C {lab_pin.sym} 1820 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1820 200 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=yb}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=y}
C {lab_pin.sym} 620 430 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l39 lab=yb}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 0 670 0 1 {name=l41 lab=y}
C {lab_pin.sym} 0 730 0 1 {name=l42 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=b}
C {opin.sym} -300 -220 0 0 {name=p3 lab=y}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=clk}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=clkb}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
