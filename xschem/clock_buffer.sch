v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {clock_buffer.sch  Complementary clock buffer for trunk and stubs} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=ap}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vdd}
T {first stage, light load on the line} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 280 30 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=inp}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l16 lab=an}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 540 0 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l19 lab=an}
C {lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 800 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPXAP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l24 lab=an}
C {lab_pin.sym} 1020 0 0 0 {name=l25 lab=ap}
C {lab_pin.sym} 1060 0 0 0 {name=l26 lab=vdd}
T {cross-coupled, aligns the pair} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNXAP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l27 lab=an}
C {lab_pin.sym} 1320 30 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l29 lab=ap}
C {lab_pin.sym} 1320 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPXAN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=ap}
C {lab_pin.sym} -20 220 0 0 {name=l33 lab=an}
C {lab_pin.sym} 20 220 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNXAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l35 lab=ap}
C {lab_pin.sym} 280 250 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l37 lab=an}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=MPBP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 540 250 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 500 220 0 0 {name=l41 lab=ap}
C {lab_pin.sym} 540 220 0 0 {name=l42 lab=vdd}
T {drives 150 um trunk and its loads} 480 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=MNBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l43 lab=outp}
C {lab_pin.sym} 800 250 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l45 lab=ap}
C {lab_pin.sym} 800 220 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=MPBN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l48 lab=outn}
C {lab_pin.sym} 1020 220 0 0 {name=l49 lab=an}
C {lab_pin.sym} 1060 220 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 220 0 0 {name=MNBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 190 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 1320 250 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l53 lab=an}
C {lab_pin.sym} 1320 220 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPXBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l56 lab=outn}
C {lab_pin.sym} -20 440 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 20 440 0 0 {name=l58 lab=vdd}
T {cross-coupled at the output} -40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MNXBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 280 470 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 280 440 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPXBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 500 440 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 540 440 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MNXBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 800 470 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 800 440 0 0 {name=l70 lab=vss}
C {devices/capa.sym} 1040 440 0 0 {name=cw_outp value=1.0f m=1}
C {lab_pin.sym} 1040 410 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1040 470 0 0 {name=l72 lab=vss}
T {5 um wire} 1000 485 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 440 0 0 {name=cw_outn value=1.0f m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1300 470 0 0 {name=l74 lab=vss}
T {5 um wire} 1260 485 0 0 0.2 0.2 {}
