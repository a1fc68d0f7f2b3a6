v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sr_latch.sch  NAND SR latch, active-low set and reset} -340 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=s}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=r}
C {opin.sym} -160 -140 0 0 {name=p3 lab=q}
C {opin.sym} -160 -110 0 0 {name=p4 lab=qb}
C {iopin.sym} -160 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=vss}
T {Cross-coupled NAND gates} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=s}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 30 0 1 {name=l12 lab=q}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=qb}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l15 lab=q}
C {lab_pin.sym} 540 30 0 1 {name=l16 lab=m1_x}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=s}
C {lab_pin.sym} 540 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l19 lab=m1_x}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 800 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l24 lab=qb}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=r}
C {lab_pin.sym} 1060 0 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l28 lab=qb}
C {lab_pin.sym} 1280 0 0 0 {name=l29 lab=q}
C {lab_pin.sym} 1320 0 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=qb}
C {lab_pin.sym} 20 230 0 1 {name=l32 lab=m2_x}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=r}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l35 lab=m2_x}
C {lab_pin.sym} 280 230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 240 200 0 0 {name=l37 lab=q}
C {lab_pin.sym} 280 200 0 1 {name=l38 lab=vss}
T {pull-ups 0.5u: one latch input, light load on the strongarm output} -40 45 0 0 0.2 0.2 {}
T {pull-ups 0.5u: same as set side} 1000 45 0 0 0.2 0.2 {}
T {stacked 0.5u pull-downs: two in series roughly balance the 0.5u pull-up} 480 45 0 0 0.2 0.2 {}
T {stacked 0.5u pull-downs: matched to the set side} -40 245 0 0 0.2 0.2 {}
