v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {swap.sch  Crossed transmission gates exchanging strobe polarity} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=swap}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -140 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=swapb}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=swap}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
T {static select, minimum size} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l12 lab=swapb}
C {lab_pin.sym} 280 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=swap}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l16 lab=outp}
C {lab_pin.sym} 540 30 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=swapb}
C {lab_pin.sym} 540 0 0 0 {name=l19 lab=vss}
T {about 0.5 kohm on, for the line input of four times the first size} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPPP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 800 30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=swap}
C {lab_pin.sym} 800 0 0 0 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MNNN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 1060 30 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=swapb}
C {lab_pin.sym} 1060 0 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPNN l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l28 lab=inn}
C {lab_pin.sym} 1320 30 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 1320 0 0 0 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MNNP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=inn}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=swap}
C {lab_pin.sym} 20 220 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPNP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=swapb}
C {lab_pin.sym} 280 220 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MNPN l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l40 lab=outn}
C {lab_pin.sym} 540 250 0 0 {name=l41 lab=inp}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=swap}
C {lab_pin.sym} 540 220 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPPN l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 800 250 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 760 220 0 0 {name=l46 lab=swapb}
C {lab_pin.sym} 800 220 0 0 {name=l47 lab=vdd}
C {devices/capa.sym} 1040 220 0 0 {name=cw_outp value=2.0f m=1}
C {lab_pin.sym} 1040 190 0 0 {name=l48 lab=outp}
C {lab_pin.sym} 1040 250 0 0 {name=l49 lab=vss}
T {10 um wire} 1000 265 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 220 0 0 {name=cw_outn value=2.0f m=1}
C {lab_pin.sym} 1300 190 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 1300 250 0 0 {name=l51 lab=vss}
T {10 um wire} 1260 265 0 0 0.2 0.2 {}
