v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {latch.sch  Static CMOS D latch with reset} -200 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input stack, 0.8u to match the 0.4u NMOS stack} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input clock device, same stack} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input clock device, small load on clk} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input stack, small load on d} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR pull-up, two in series} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR pull-up, two in series} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR pull-down, one latch input load} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset pull-down, forces q low} 1870 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, minimum, only holds xb} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper clock device, off while transparent} 670 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper clock device, off while transparent} 1270 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, minimum, only holds xb} 1870 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 700 0 0 {name=cw_q m=1 value=2f}
T {10 um to the next stage} 30 690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=pi}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=pi}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=xb}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=xb}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=ni}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=ni}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=d}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=po}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=po}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=q}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=xb}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=q}
C {lab_pin.sym} 1220 230 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=xb}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1820 170 0 1 {name=l29 lab=q}
C {lab_pin.sym} 1820 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l31 lab=rst}
C {lab_pin.sym} 1820 200 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l34 lab=pk}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=q}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=pk}
C {lab_pin.sym} 620 430 0 1 {name=l38 lab=xb}
C {lab_pin.sym} 580 400 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1220 370 0 1 {name=l41 lab=xb}
C {lab_pin.sym} 1220 430 0 1 {name=l42 lab=nk}
C {lab_pin.sym} 1180 400 0 0 {name=l43 lab=clkb}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1820 370 0 1 {name=l45 lab=nk}
C {lab_pin.sym} 1820 430 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1780 400 0 0 {name=l47 lab=q}
C {lab_pin.sym} 1820 400 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 0 670 0 1 {name=l49 lab=q}
C {lab_pin.sym} 0 730 0 1 {name=l50 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=d}
C {opin.sym} -300 -260 0 0 {name=p2 lab=q}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=clkb}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=rst}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=vss}
