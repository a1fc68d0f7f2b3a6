v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {delay_stage.sch  Pseudo-differential delay stage with switched unit loads} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=load[7:0]}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vdd}
T {sets the unloaded stage delay} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l12 lab=outp}
C {lab_pin.sym} 280 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 540 0 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l20 lab=outn}
C {lab_pin.sym} 800 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 800 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPXP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=outp}
C {lab_pin.sym} 1060 0 0 0 {name=l27 lab=vdd}
T {cross-coupled, averages chain mismatch} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNXP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 1320 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 1320 0 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPXN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 220 0 0 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNXN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l36 lab=outp}
C {lab_pin.sym} 280 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 280 220 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MSP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l40 lab=outp}
C {lab_pin.sym} 540 250 0 0 {name=l41 lab=up0}
C {lab_pin.sym} 500 220 0 0 {name=l42 lab=load[0]}
C {lab_pin.sym} 540 220 0 0 {name=l43 lab=vss}
T {switch, NMOS only, small drain load when off} 480 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 220 0 0 {name=CP0 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 190 0 0 {name=l44 lab=up0}
C {lab_pin.sym} 780 250 0 0 {name=l45 lab=vss}
T {unit load, about 8 ps at fast_cold} 740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MSN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 1060 250 0 0 {name=l47 lab=un0}
C {lab_pin.sym} 1020 220 0 0 {name=l48 lab=load[0]}
C {lab_pin.sym} 1060 220 0 0 {name=l49 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=CN0 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l50 lab=un0}
C {lab_pin.sym} 1300 250 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 20 470 0 0 {name=l53 lab=up1}
C {lab_pin.sym} -20 440 0 0 {name=l54 lab=load[1]}
C {lab_pin.sym} 20 440 0 0 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 440 0 0 {name=CP1 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 410 0 0 {name=l56 lab=up1}
C {lab_pin.sym} 260 470 0 0 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=MSN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 540 470 0 0 {name=l59 lab=un1}
C {lab_pin.sym} 500 440 0 0 {name=l60 lab=load[1]}
C {lab_pin.sym} 540 440 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 440 0 0 {name=CN1 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 410 0 0 {name=l62 lab=un1}
C {lab_pin.sym} 780 470 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l64 lab=outp}
C {lab_pin.sym} 1060 470 0 0 {name=l65 lab=up2}
C {lab_pin.sym} 1020 440 0 0 {name=l66 lab=load[2]}
C {lab_pin.sym} 1060 440 0 0 {name=l67 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 440 0 0 {name=CP2 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 410 0 0 {name=l68 lab=up2}
C {lab_pin.sym} 1300 470 0 0 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 20 690 0 0 {name=l71 lab=un2}
C {lab_pin.sym} -20 660 0 0 {name=l72 lab=load[2]}
C {lab_pin.sym} 20 660 0 0 {name=l73 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 660 0 0 {name=CN2 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 630 0 0 {name=l74 lab=un2}
C {lab_pin.sym} 260 690 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MSP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l76 lab=outp}
C {lab_pin.sym} 540 690 0 0 {name=l77 lab=up3}
C {lab_pin.sym} 500 660 0 0 {name=l78 lab=load[3]}
C {lab_pin.sym} 540 660 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 660 0 0 {name=CP3 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l80 lab=up3}
C {lab_pin.sym} 780 690 0 0 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MSN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1060 690 0 0 {name=l83 lab=un3}
C {lab_pin.sym} 1020 660 0 0 {name=l84 lab=load[3]}
C {lab_pin.sym} 1060 660 0 0 {name=l85 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 660 0 0 {name=CN3 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 630 0 0 {name=l86 lab=un3}
C {lab_pin.sym} 1300 690 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MSP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 20 910 0 0 {name=l89 lab=up4}
C {lab_pin.sym} -20 880 0 0 {name=l90 lab=load[4]}
C {lab_pin.sym} 20 880 0 0 {name=l91 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=CP4 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l92 lab=up4}
C {lab_pin.sym} 260 910 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MSN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 540 910 0 0 {name=l95 lab=un4}
C {lab_pin.sym} 500 880 0 0 {name=l96 lab=load[4]}
C {lab_pin.sym} 540 880 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=CN4 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 0 {name=l98 lab=un4}
C {lab_pin.sym} 780 910 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MSP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l100 lab=outp}
C {lab_pin.sym} 1060 910 0 0 {name=l101 lab=up5}
C {lab_pin.sym} 1020 880 0 0 {name=l102 lab=load[5]}
C {lab_pin.sym} 1060 880 0 0 {name=l103 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 880 0 0 {name=CP5 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 0 {name=l104 lab=up5}
C {lab_pin.sym} 1300 910 0 0 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MSN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l106 lab=outn}
C {lab_pin.sym} 20 1130 0 0 {name=l107 lab=un5}
C {lab_pin.sym} -20 1100 0 0 {name=l108 lab=load[5]}
C {lab_pin.sym} 20 1100 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=CN5 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=l110 lab=un5}
C {lab_pin.sym} 260 1130 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MSP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 0 {name=l112 lab=outp}
C {lab_pin.sym} 540 1130 0 0 {name=l113 lab=up6}
C {lab_pin.sym} 500 1100 0 0 {name=l114 lab=load[6]}
C {lab_pin.sym} 540 1100 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=CP6 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 0 {name=l116 lab=up6}
C {lab_pin.sym} 780 1130 0 0 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MSN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 0 {name=l118 lab=outn}
C {lab_pin.sym} 1060 1130 0 0 {name=l119 lab=un6}
C {lab_pin.sym} 1020 1100 0 0 {name=l120 lab=load[6]}
C {lab_pin.sym} 1060 1100 0 0 {name=l121 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1100 0 0 {name=CN6 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l122 lab=un6}
C {lab_pin.sym} 1300 1130 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MSP7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l124 lab=outp}
C {lab_pin.sym} 20 1350 0 0 {name=l125 lab=up7}
C {lab_pin.sym} -20 1320 0 0 {name=l126 lab=load[7]}
C {lab_pin.sym} 20 1320 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1320 0 0 {name=CP7 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1290 0 0 {name=l128 lab=up7}
C {lab_pin.sym} 260 1350 0 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MSN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 0 {name=l130 lab=outn}
C {lab_pin.sym} 540 1350 0 0 {name=l131 lab=un7}
C {lab_pin.sym} 500 1320 0 0 {name=l132 lab=load[7]}
C {lab_pin.sym} 540 1320 0 0 {name=l133 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1320 0 0 {name=CN7 model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1290 0 0 {name=l134 lab=un7}
C {lab_pin.sym} 780 1350 0 0 {name=l135 lab=vss}
C {devices/capa.sym} 1040 1320 0 0 {name=cw_outp value=3.0f m=1}
C {lab_pin.sym} 1040 1290 0 0 {name=l136 lab=outp}
C {lab_pin.sym} 1040 1350 0 0 {name=l137 lab=vss}
T {15 um along the unit loads} 1000 1365 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1320 0 0 {name=cw_outn value=3.0f m=1}
C {lab_pin.sym} 1300 1290 0 0 {name=l138 lab=outn}
C {lab_pin.sym} 1300 1350 0 0 {name=l139 lab=vss}
T {15 um wire} 1260 1365 0 0 0.2 0.2 {}
