v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {driver.sch  Tapered push-pull pad driver} -200 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage, light load on the selector} 70 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage, light load on the selector} 670 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper about 3.5} 1270 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper about 3.5} 1870 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {taper about 3.5} 70 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M6 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {taper about 3.5} 670 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M7 l=0.13u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {35 ohm linear at slow_hot, under 50 ohm with margin} 1270 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M8 l=0.13u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 ohm linear at slow_hot, under 50 ohm with margin} 1870 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 500 0 0 {name=cw_n3 m=1 value=6f}
T {30 um across the output array} 30 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 500 0 0 {name=cw_pad m=1 value=10f}
T {50 um to the pad} 630 490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=in}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l10 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 1820 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=n3}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=n2}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 620 170 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 620 230 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l26 lab=pad}
C {lab_pin.sym} 1180 200 0 0 {name=l27 lab=n3}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1820 170 0 1 {name=l29 lab=pad}
C {lab_pin.sym} 1820 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l31 lab=n3}
C {lab_pin.sym} 1820 200 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 0 470 0 1 {name=l33 lab=n3}
C {lab_pin.sym} 0 530 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 600 470 0 1 {name=l35 lab=pad}
C {lab_pin.sym} 600 530 0 1 {name=l36 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=pad}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
