v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {delay_stage.sch  Two-inverter delay stage with switched unit loads} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=load[7:0]}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vss}
T {First inverter pair} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=mp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
T {sets the unloaded delay} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=mp}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=vss}
T {half of MPAP} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPAN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=mn}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=vdd}
T {matches MPAP} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l20 lab=mn}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=vss}
T {matches MNAP} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPXAP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=mn}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=mp}
C {lab_pin.sym} 1060 0 0 1 {name=l27 lab=vdd}
T {cross-coupled, averages chain mismatch} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNXAP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l28 lab=mn}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=mp}
C {lab_pin.sym} 1320 0 0 1 {name=l31 lab=vss}
T {with MPXAP, 0.4 of the inverter} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPXAN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=mp}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=mn}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=vdd}
T {matches MPXAP} -40 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNXAN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l36 lab=mp}
C {lab_pin.sym} 280 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=mn}
C {lab_pin.sym} 280 220 0 1 {name=l39 lab=vss}
T {matches MNXAP} 220 265 0 0 0.2 0.2 {}
T {Second inverter pair} -40 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=mn}
C {lab_pin.sym} 20 440 0 1 {name=l43 lab=vdd}
T {matches MPAP} -40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MNBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l44 lab=outp}
C {lab_pin.sym} 280 470 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 280 440 0 1 {name=l47 lab=vss}
T {matches MNAP} 220 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 540 470 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 500 440 0 0 {name=l50 lab=mp}
C {lab_pin.sym} 540 440 0 1 {name=l51 lab=vdd}
T {matches MPAP} 480 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MNBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 800 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l54 lab=mp}
C {lab_pin.sym} 800 440 0 1 {name=l55 lab=vss}
T {matches MNAP} 740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MPXBP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1060 470 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1060 440 0 1 {name=l59 lab=vdd}
T {matches MPXAP} 1000 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MNXBP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l60 lab=outn}
C {lab_pin.sym} 1320 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1320 440 0 1 {name=l63 lab=vss}
T {matches MNXAP} 1260 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPXBN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=outp}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 20 660 0 1 {name=l67 lab=vdd}
T {matches MPXAP} -40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MNXBN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l68 lab=outp}
C {lab_pin.sym} 280 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 280 660 0 1 {name=l71 lab=vss}
T {matches MNXAP} 220 705 0 0 0.2 0.2 {}
T {Unit loads, even bits on mp and mn, odd bits on outp and outn} -40 810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l72 lab=mp}
C {lab_pin.sym} 20 910 0 1 {name=l73 lab=up0}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=load[0]}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=vss}
T {switch, 1u keeps its RC under the edge} -40 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 880 0 0 {name=CP0 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 1 {name=l76 lab=up0}
C {lab_pin.sym} 260 910 0 1 {name=l77 lab=vss}
T {unit, about 14 ps at fast_cold} 220 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 880 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l78 lab=mn}
C {lab_pin.sym} 540 910 0 1 {name=l79 lab=un0}
C {lab_pin.sym} 500 880 0 0 {name=l80 lab=load[0]}
C {lab_pin.sym} 540 880 0 1 {name=l81 lab=vss}
T {matches MSP0} 480 925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 880 0 0 {name=CN0 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 850 0 1 {name=l82 lab=un0}
C {lab_pin.sym} 780 910 0 1 {name=l83 lab=vss}
T {matches CP0} 740 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l84 lab=outp}
C {lab_pin.sym} 1060 910 0 1 {name=l85 lab=up1}
C {lab_pin.sym} 1020 880 0 0 {name=l86 lab=load[1]}
C {lab_pin.sym} 1060 880 0 1 {name=l87 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 880 0 0 {name=CP1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l88 lab=up1}
C {lab_pin.sym} 1300 910 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 20 1130 0 1 {name=l91 lab=un1}
C {lab_pin.sym} -20 1100 0 0 {name=l92 lab=load[1]}
C {lab_pin.sym} 20 1100 0 1 {name=l93 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1100 0 0 {name=CN1 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 1 {name=l94 lab=un1}
C {lab_pin.sym} 260 1130 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1100 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l96 lab=mp}
C {lab_pin.sym} 540 1130 0 1 {name=l97 lab=up2}
C {lab_pin.sym} 500 1100 0 0 {name=l98 lab=load[2]}
C {lab_pin.sym} 540 1100 0 1 {name=l99 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1100 0 0 {name=CP2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1070 0 1 {name=l100 lab=up2}
C {lab_pin.sym} 780 1130 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1100 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l102 lab=mn}
C {lab_pin.sym} 1060 1130 0 1 {name=l103 lab=un2}
C {lab_pin.sym} 1020 1100 0 0 {name=l104 lab=load[2]}
C {lab_pin.sym} 1060 1100 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1100 0 0 {name=CN2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l106 lab=un2}
C {lab_pin.sym} 1300 1130 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l108 lab=outp}
C {lab_pin.sym} 20 1350 0 1 {name=l109 lab=up3}
C {lab_pin.sym} -20 1320 0 0 {name=l110 lab=load[3]}
C {lab_pin.sym} 20 1320 0 1 {name=l111 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1320 0 0 {name=CP3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1290 0 1 {name=l112 lab=up3}
C {lab_pin.sym} 260 1350 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l114 lab=outn}
C {lab_pin.sym} 540 1350 0 1 {name=l115 lab=un3}
C {lab_pin.sym} 500 1320 0 0 {name=l116 lab=load[3]}
C {lab_pin.sym} 540 1320 0 1 {name=l117 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1320 0 0 {name=CN3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1290 0 1 {name=l118 lab=un3}
C {lab_pin.sym} 780 1350 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1320 0 0 {name=MSP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 1 {name=l120 lab=mp}
C {lab_pin.sym} 1060 1350 0 1 {name=l121 lab=up4}
C {lab_pin.sym} 1020 1320 0 0 {name=l122 lab=load[4]}
C {lab_pin.sym} 1060 1320 0 1 {name=l123 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1320 0 0 {name=CP4 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1290 0 1 {name=l124 lab=up4}
C {lab_pin.sym} 1300 1350 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l126 lab=mn}
C {lab_pin.sym} 20 1570 0 1 {name=l127 lab=un4}
C {lab_pin.sym} -20 1540 0 0 {name=l128 lab=load[4]}
C {lab_pin.sym} 20 1540 0 1 {name=l129 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1540 0 0 {name=CN4 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1510 0 1 {name=l130 lab=un4}
C {lab_pin.sym} 260 1570 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1540 0 0 {name=MSP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1510 0 1 {name=l132 lab=outp}
C {lab_pin.sym} 540 1570 0 1 {name=l133 lab=up5}
C {lab_pin.sym} 500 1540 0 0 {name=l134 lab=load[5]}
C {lab_pin.sym} 540 1540 0 1 {name=l135 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1540 0 0 {name=CP5 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1510 0 1 {name=l136 lab=up5}
C {lab_pin.sym} 780 1570 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=MSN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 1 {name=l138 lab=outn}
C {lab_pin.sym} 1060 1570 0 1 {name=l139 lab=un5}
C {lab_pin.sym} 1020 1540 0 0 {name=l140 lab=load[5]}
C {lab_pin.sym} 1060 1540 0 1 {name=l141 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1540 0 0 {name=CN5 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1510 0 1 {name=l142 lab=un5}
C {lab_pin.sym} 1300 1570 0 1 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MSP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l144 lab=mp}
C {lab_pin.sym} 20 1790 0 1 {name=l145 lab=up6}
C {lab_pin.sym} -20 1760 0 0 {name=l146 lab=load[6]}
C {lab_pin.sym} 20 1760 0 1 {name=l147 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1760 0 0 {name=CP6 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1730 0 1 {name=l148 lab=up6}
C {lab_pin.sym} 260 1790 0 1 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1760 0 0 {name=MSN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1730 0 1 {name=l150 lab=mn}
C {lab_pin.sym} 540 1790 0 1 {name=l151 lab=un6}
C {lab_pin.sym} 500 1760 0 0 {name=l152 lab=load[6]}
C {lab_pin.sym} 540 1760 0 1 {name=l153 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 1760 0 0 {name=CN6 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1730 0 1 {name=l154 lab=un6}
C {lab_pin.sym} 780 1790 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1760 0 0 {name=MSP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l156 lab=outp}
C {lab_pin.sym} 1060 1790 0 1 {name=l157 lab=up7}
C {lab_pin.sym} 1020 1760 0 0 {name=l158 lab=load[7]}
C {lab_pin.sym} 1060 1760 0 1 {name=l159 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1760 0 0 {name=CP7 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1730 0 1 {name=l160 lab=up7}
C {lab_pin.sym} 1300 1790 0 1 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MSN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l162 lab=outn}
C {lab_pin.sym} 20 2010 0 1 {name=l163 lab=un7}
C {lab_pin.sym} -20 1980 0 0 {name=l164 lab=load[7]}
C {lab_pin.sym} 20 1980 0 1 {name=l165 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 1980 0 0 {name=CN7 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1950 0 1 {name=l166 lab=un7}
C {lab_pin.sym} 260 2010 0 1 {name=l167 lab=vss}
T {Estimated wire loads} -40 2130 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2200 0 0 {name=cw_mp value=2.0f m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l168 lab=mp}
C {lab_pin.sym} 0 2230 0 1 {name=l169 lab=vss}
T {10 um along four units} -40 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 2200 0 0 {name=cw_mn value=2.0f m=1}
C {lab_pin.sym} 260 2170 0 1 {name=l170 lab=mn}
C {lab_pin.sym} 260 2230 0 1 {name=l171 lab=vss}
T {10 um along four units} 220 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 2200 0 0 {name=cw_outp value=3.0f m=1}
C {lab_pin.sym} 520 2170 0 1 {name=l172 lab=outp}
C {lab_pin.sym} 520 2230 0 1 {name=l173 lab=vss}
T {15 um, four units and the next stage} 480 2245 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 2200 0 0 {name=cw_outn value=3.0f m=1}
C {lab_pin.sym} 780 2170 0 1 {name=l174 lab=outn}
C {lab_pin.sym} 780 2230 0 1 {name=l175 lab=vss}
T {15 um, four units and the next stage} 740 2245 0 0 0.2 0.2 {}
