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
T {Any mismatch in the line reaches the samplers as half-to-half skew, so every device is four times its first width, with the same current density. The inverters stay at 0.13u: at 0.26u their gate load left the edges unfinished at slow_hot and code 127, the line amplified a duty-cycle error at its input by 4.7, and the largest step reached 61 ps. In the line alone at code 127 and typ, four times the width (with 24 fF units) took the skew over four seeds from 26 ps to 15 ps rms.} -40 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPAP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=mp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vdd}
T {drives four units of 26 fF} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MNAP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=mp}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=vss}
T {half of MPAP} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPAN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=mn}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=vdd}
T {matches MPAP} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNAN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l20 lab=mn}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=vss}
T {matches MNAP} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPXAP l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1060 30 0 1 {name=l25 lab=mn}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=mp}
C {lab_pin.sym} 1060 0 0 1 {name=l27 lab=vdd}
T {cross-coupled, averages chain mismatch} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNXAP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l28 lab=mn}
C {lab_pin.sym} 1320 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=mp}
C {lab_pin.sym} 1320 0 0 1 {name=l31 lab=vss}
T {with MPXAP, 0.4 of the inverter} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPXAN l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=mp}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=mn}
C {lab_pin.sym} 20 220 0 1 {name=l35 lab=vdd}
T {matches MPXAP} -40 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 220 0 0 {name=MNXAN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l36 lab=mp}
C {lab_pin.sym} 280 250 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 240 220 0 0 {name=l38 lab=mn}
C {lab_pin.sym} 280 220 0 1 {name=l39 lab=vss}
T {matches MNXAP} 220 265 0 0 0.2 0.2 {}
T {Second inverter pair} -40 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPBP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=outp}
C {lab_pin.sym} -20 440 0 0 {name=l42 lab=mn}
C {lab_pin.sym} 20 440 0 1 {name=l43 lab=vdd}
T {matches MPAP} -40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MNBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l44 lab=outp}
C {lab_pin.sym} 280 470 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 280 440 0 1 {name=l47 lab=vss}
T {matches MNAP} 220 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=MPBN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 540 470 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 500 440 0 0 {name=l50 lab=mp}
C {lab_pin.sym} 540 440 0 1 {name=l51 lab=vdd}
T {matches MPAP} 480 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=MNBN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 800 470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l54 lab=mp}
C {lab_pin.sym} 800 440 0 1 {name=l55 lab=vss}
T {matches MNAP} 740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=MPXBP l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1060 470 0 1 {name=l57 lab=outn}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 1060 440 0 1 {name=l59 lab=vdd}
T {matches MPXAP} 1000 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 440 0 0 {name=MNXBP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l60 lab=outn}
C {lab_pin.sym} 1320 470 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 1320 440 0 1 {name=l63 lab=vss}
T {matches MNXAP} 1260 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPXBN l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l65 lab=outp}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 20 660 0 1 {name=l67 lab=vdd}
T {matches MPXAP} -40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MNXBN l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l68 lab=outp}
C {lab_pin.sym} 280 690 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l70 lab=outn}
C {lab_pin.sym} 280 660 0 1 {name=l71 lab=vss}
T {matches MNXAP} 220 705 0 0 0.2 0.2 {}
T {Unit loads, even bits on mp and mn, odd bits on outp and outn} -40 810 0 0 0.3 0.3 {}
T {Each unit is switched by a transmission gate so that it swings rail to rail. An NMOS-only switch stops near the trip point, and at slow_hot its subthreshold tail left the units a memory of the last half-cycle that narrowed the pulses along the line.} -40 835 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=MIP0 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 20 970 0 1 {name=l73 lab=loadb0}
C {lab_pin.sym} -20 940 0 0 {name=l74 lab=load[0]}
C {lab_pin.sym} 20 940 0 1 {name=l75 lab=vdd}
T {static gate drive, scaled with the switch} -40 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 940 0 0 {name=MIN0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 910 0 1 {name=l76 lab=loadb0}
C {lab_pin.sym} 280 970 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 240 940 0 0 {name=l78 lab=load[0]}
C {lab_pin.sym} 280 940 0 1 {name=l79 lab=vss}
T {half of MIP0} 220 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 940 0 0 {name=MSP0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 910 0 1 {name=l80 lab=mp}
C {lab_pin.sym} 540 970 0 1 {name=l81 lab=up0}
C {lab_pin.sym} 500 940 0 0 {name=l82 lab=load[0]}
C {lab_pin.sym} 540 940 0 1 {name=l83 lab=vss}
T {gate RC near 10 ps, well under the edge} 480 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 940 0 0 {name=MTP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l84 lab=up0}
C {lab_pin.sym} 800 970 0 1 {name=l85 lab=mp}
C {lab_pin.sym} 760 940 0 0 {name=l86 lab=loadb0}
C {lab_pin.sym} 800 940 0 1 {name=l87 lab=vdd}
T {twice MSP0 for equal conductance} 740 985 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 940 0 0 {name=CP0 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 910 0 1 {name=l88 lab=up0}
C {lab_pin.sym} 1040 970 0 1 {name=l89 lab=vss}
T {unit, 26 fF, about 14 ps at fast_cold; 4u by 4u gave 1669 ps of range there} 1000 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 940 0 0 {name=MSN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 910 0 1 {name=l90 lab=mn}
C {lab_pin.sym} 1320 970 0 1 {name=l91 lab=un0}
C {lab_pin.sym} 1280 940 0 0 {name=l92 lab=load[0]}
C {lab_pin.sym} 1320 940 0 1 {name=l93 lab=vss}
T {matches MSP0} 1260 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1160 0 0 {name=MTN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l94 lab=un0}
C {lab_pin.sym} 20 1190 0 1 {name=l95 lab=mn}
C {lab_pin.sym} -20 1160 0 0 {name=l96 lab=loadb0}
C {lab_pin.sym} 20 1160 0 1 {name=l97 lab=vdd}
T {matches MTP0} -40 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1160 0 0 {name=CN0 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1130 0 1 {name=l98 lab=un0}
C {lab_pin.sym} 260 1190 0 1 {name=l99 lab=vss}
T {matches CP0} 220 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1380 0 0 {name=MIP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 20 1410 0 1 {name=l101 lab=loadb1}
C {lab_pin.sym} -20 1380 0 0 {name=l102 lab=load[1]}
C {lab_pin.sym} 20 1380 0 1 {name=l103 lab=vdd}
T {unit 1, sized as unit 0} -40 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1380 0 0 {name=MIN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1350 0 1 {name=l104 lab=loadb1}
C {lab_pin.sym} 280 1410 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 240 1380 0 0 {name=l106 lab=load[1]}
C {lab_pin.sym} 280 1380 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1380 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1350 0 1 {name=l108 lab=outp}
C {lab_pin.sym} 540 1410 0 1 {name=l109 lab=up1}
C {lab_pin.sym} 500 1380 0 0 {name=l110 lab=load[1]}
C {lab_pin.sym} 540 1380 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1380 0 0 {name=MTP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1350 0 1 {name=l112 lab=up1}
C {lab_pin.sym} 800 1410 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 760 1380 0 0 {name=l114 lab=loadb1}
C {lab_pin.sym} 800 1380 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1380 0 0 {name=CP1 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1350 0 1 {name=l116 lab=up1}
C {lab_pin.sym} 1040 1410 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1380 0 0 {name=MSN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1350 0 1 {name=l118 lab=outn}
C {lab_pin.sym} 1320 1410 0 1 {name=l119 lab=un1}
C {lab_pin.sym} 1280 1380 0 0 {name=l120 lab=load[1]}
C {lab_pin.sym} 1320 1380 0 1 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MTN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l122 lab=un1}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=outn}
C {lab_pin.sym} -20 1600 0 0 {name=l124 lab=loadb1}
C {lab_pin.sym} 20 1600 0 1 {name=l125 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=CN1 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 1 {name=l126 lab=un1}
C {lab_pin.sym} 260 1630 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MIP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=l129 lab=loadb2}
C {lab_pin.sym} -20 1820 0 0 {name=l130 lab=load[2]}
C {lab_pin.sym} 20 1820 0 1 {name=l131 lab=vdd}
T {unit 2, sized as unit 0} -40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1820 0 0 {name=MIN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1790 0 1 {name=l132 lab=loadb2}
C {lab_pin.sym} 280 1850 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 240 1820 0 0 {name=l134 lab=load[2]}
C {lab_pin.sym} 280 1820 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1820 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1790 0 1 {name=l136 lab=mp}
C {lab_pin.sym} 540 1850 0 1 {name=l137 lab=up2}
C {lab_pin.sym} 500 1820 0 0 {name=l138 lab=load[2]}
C {lab_pin.sym} 540 1820 0 1 {name=l139 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1820 0 0 {name=MTP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1790 0 1 {name=l140 lab=up2}
C {lab_pin.sym} 800 1850 0 1 {name=l141 lab=mp}
C {lab_pin.sym} 760 1820 0 0 {name=l142 lab=loadb2}
C {lab_pin.sym} 800 1820 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1820 0 0 {name=CP2 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l144 lab=up2}
C {lab_pin.sym} 1040 1850 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1820 0 0 {name=MSN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1790 0 1 {name=l146 lab=mn}
C {lab_pin.sym} 1320 1850 0 1 {name=l147 lab=un2}
C {lab_pin.sym} 1280 1820 0 0 {name=l148 lab=load[2]}
C {lab_pin.sym} 1320 1820 0 1 {name=l149 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=MTN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l150 lab=un2}
C {lab_pin.sym} 20 2070 0 1 {name=l151 lab=mn}
C {lab_pin.sym} -20 2040 0 0 {name=l152 lab=loadb2}
C {lab_pin.sym} 20 2040 0 1 {name=l153 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 2040 0 0 {name=CN2 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2010 0 1 {name=l154 lab=un2}
C {lab_pin.sym} 260 2070 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2260 0 0 {name=MIP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 20 2290 0 1 {name=l157 lab=loadb3}
C {lab_pin.sym} -20 2260 0 0 {name=l158 lab=load[3]}
C {lab_pin.sym} 20 2260 0 1 {name=l159 lab=vdd}
T {unit 3, sized as unit 0} -40 2305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2260 0 0 {name=MIN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2230 0 1 {name=l160 lab=loadb3}
C {lab_pin.sym} 280 2290 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 240 2260 0 0 {name=l162 lab=load[3]}
C {lab_pin.sym} 280 2260 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2260 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2230 0 1 {name=l164 lab=outp}
C {lab_pin.sym} 540 2290 0 1 {name=l165 lab=up3}
C {lab_pin.sym} 500 2260 0 0 {name=l166 lab=load[3]}
C {lab_pin.sym} 540 2260 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2260 0 0 {name=MTP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2230 0 1 {name=l168 lab=up3}
C {lab_pin.sym} 800 2290 0 1 {name=l169 lab=outp}
C {lab_pin.sym} 760 2260 0 0 {name=l170 lab=loadb3}
C {lab_pin.sym} 800 2260 0 1 {name=l171 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 2260 0 0 {name=CP3 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2230 0 1 {name=l172 lab=up3}
C {lab_pin.sym} 1040 2290 0 1 {name=l173 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2260 0 0 {name=MSN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2230 0 1 {name=l174 lab=outn}
C {lab_pin.sym} 1320 2290 0 1 {name=l175 lab=un3}
C {lab_pin.sym} 1280 2260 0 0 {name=l176 lab=load[3]}
C {lab_pin.sym} 1320 2260 0 1 {name=l177 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2480 0 0 {name=MTN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2450 0 1 {name=l178 lab=un3}
C {lab_pin.sym} 20 2510 0 1 {name=l179 lab=outn}
C {lab_pin.sym} -20 2480 0 0 {name=l180 lab=loadb3}
C {lab_pin.sym} 20 2480 0 1 {name=l181 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 2480 0 0 {name=CN3 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2450 0 1 {name=l182 lab=un3}
C {lab_pin.sym} 260 2510 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MIP4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 20 2730 0 1 {name=l185 lab=loadb4}
C {lab_pin.sym} -20 2700 0 0 {name=l186 lab=load[4]}
C {lab_pin.sym} 20 2700 0 1 {name=l187 lab=vdd}
T {unit 4, sized as unit 0} -40 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2700 0 0 {name=MIN4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2670 0 1 {name=l188 lab=loadb4}
C {lab_pin.sym} 280 2730 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 240 2700 0 0 {name=l190 lab=load[4]}
C {lab_pin.sym} 280 2700 0 1 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2700 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2670 0 1 {name=l192 lab=mp}
C {lab_pin.sym} 540 2730 0 1 {name=l193 lab=up4}
C {lab_pin.sym} 500 2700 0 0 {name=l194 lab=load[4]}
C {lab_pin.sym} 540 2700 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2700 0 0 {name=MTP4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2670 0 1 {name=l196 lab=up4}
C {lab_pin.sym} 800 2730 0 1 {name=l197 lab=mp}
C {lab_pin.sym} 760 2700 0 0 {name=l198 lab=loadb4}
C {lab_pin.sym} 800 2700 0 1 {name=l199 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 2700 0 0 {name=CP4 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2670 0 1 {name=l200 lab=up4}
C {lab_pin.sym} 1040 2730 0 1 {name=l201 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2700 0 0 {name=MSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2670 0 1 {name=l202 lab=mn}
C {lab_pin.sym} 1320 2730 0 1 {name=l203 lab=un4}
C {lab_pin.sym} 1280 2700 0 0 {name=l204 lab=load[4]}
C {lab_pin.sym} 1320 2700 0 1 {name=l205 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2920 0 0 {name=MTN4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l206 lab=un4}
C {lab_pin.sym} 20 2950 0 1 {name=l207 lab=mn}
C {lab_pin.sym} -20 2920 0 0 {name=l208 lab=loadb4}
C {lab_pin.sym} 20 2920 0 1 {name=l209 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 2920 0 0 {name=CN4 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 2890 0 1 {name=l210 lab=un4}
C {lab_pin.sym} 260 2950 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3140 0 0 {name=MIP5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3110 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 20 3170 0 1 {name=l213 lab=loadb5}
C {lab_pin.sym} -20 3140 0 0 {name=l214 lab=load[5]}
C {lab_pin.sym} 20 3140 0 1 {name=l215 lab=vdd}
T {unit 5, sized as unit 0} -40 3185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3140 0 0 {name=MIN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3110 0 1 {name=l216 lab=loadb5}
C {lab_pin.sym} 280 3170 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 240 3140 0 0 {name=l218 lab=load[5]}
C {lab_pin.sym} 280 3140 0 1 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3140 0 0 {name=MSP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3110 0 1 {name=l220 lab=outp}
C {lab_pin.sym} 540 3170 0 1 {name=l221 lab=up5}
C {lab_pin.sym} 500 3140 0 0 {name=l222 lab=load[5]}
C {lab_pin.sym} 540 3140 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3140 0 0 {name=MTP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3110 0 1 {name=l224 lab=up5}
C {lab_pin.sym} 800 3170 0 1 {name=l225 lab=outp}
C {lab_pin.sym} 760 3140 0 0 {name=l226 lab=loadb5}
C {lab_pin.sym} 800 3140 0 1 {name=l227 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 3140 0 0 {name=CP5 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3110 0 1 {name=l228 lab=up5}
C {lab_pin.sym} 1040 3170 0 1 {name=l229 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3140 0 0 {name=MSN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3110 0 1 {name=l230 lab=outn}
C {lab_pin.sym} 1320 3170 0 1 {name=l231 lab=un5}
C {lab_pin.sym} 1280 3140 0 0 {name=l232 lab=load[5]}
C {lab_pin.sym} 1320 3140 0 1 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3360 0 0 {name=MTN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3330 0 1 {name=l234 lab=un5}
C {lab_pin.sym} 20 3390 0 1 {name=l235 lab=outn}
C {lab_pin.sym} -20 3360 0 0 {name=l236 lab=loadb5}
C {lab_pin.sym} 20 3360 0 1 {name=l237 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 3360 0 0 {name=CN5 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 3330 0 1 {name=l238 lab=un5}
C {lab_pin.sym} 260 3390 0 1 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3580 0 0 {name=MIP6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3550 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 20 3610 0 1 {name=l241 lab=loadb6}
C {lab_pin.sym} -20 3580 0 0 {name=l242 lab=load[6]}
C {lab_pin.sym} 20 3580 0 1 {name=l243 lab=vdd}
T {unit 6, sized as unit 0} -40 3625 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3580 0 0 {name=MIN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3550 0 1 {name=l244 lab=loadb6}
C {lab_pin.sym} 280 3610 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 240 3580 0 0 {name=l246 lab=load[6]}
C {lab_pin.sym} 280 3580 0 1 {name=l247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3580 0 0 {name=MSP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3550 0 1 {name=l248 lab=mp}
C {lab_pin.sym} 540 3610 0 1 {name=l249 lab=up6}
C {lab_pin.sym} 500 3580 0 0 {name=l250 lab=load[6]}
C {lab_pin.sym} 540 3580 0 1 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3580 0 0 {name=MTP6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3550 0 1 {name=l252 lab=up6}
C {lab_pin.sym} 800 3610 0 1 {name=l253 lab=mp}
C {lab_pin.sym} 760 3580 0 0 {name=l254 lab=loadb6}
C {lab_pin.sym} 800 3580 0 1 {name=l255 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 3580 0 0 {name=CP6 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3550 0 1 {name=l256 lab=up6}
C {lab_pin.sym} 1040 3610 0 1 {name=l257 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3580 0 0 {name=MSN6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3550 0 1 {name=l258 lab=mn}
C {lab_pin.sym} 1320 3610 0 1 {name=l259 lab=un6}
C {lab_pin.sym} 1280 3580 0 0 {name=l260 lab=load[6]}
C {lab_pin.sym} 1320 3580 0 1 {name=l261 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3800 0 0 {name=MTN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l262 lab=un6}
C {lab_pin.sym} 20 3830 0 1 {name=l263 lab=mn}
C {lab_pin.sym} -20 3800 0 0 {name=l264 lab=loadb6}
C {lab_pin.sym} 20 3800 0 1 {name=l265 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 3800 0 0 {name=CN6 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 3770 0 1 {name=l266 lab=un6}
C {lab_pin.sym} 260 3830 0 1 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4020 0 0 {name=MIP7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3990 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 20 4050 0 1 {name=l269 lab=loadb7}
C {lab_pin.sym} -20 4020 0 0 {name=l270 lab=load[7]}
C {lab_pin.sym} 20 4020 0 1 {name=l271 lab=vdd}
T {unit 7, sized as unit 0} -40 4065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4020 0 0 {name=MIN7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3990 0 1 {name=l272 lab=loadb7}
C {lab_pin.sym} 280 4050 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 240 4020 0 0 {name=l274 lab=load[7]}
C {lab_pin.sym} 280 4020 0 1 {name=l275 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4020 0 0 {name=MSP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3990 0 1 {name=l276 lab=outp}
C {lab_pin.sym} 540 4050 0 1 {name=l277 lab=up7}
C {lab_pin.sym} 500 4020 0 0 {name=l278 lab=load[7]}
C {lab_pin.sym} 540 4020 0 1 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4020 0 0 {name=MTP7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3990 0 1 {name=l280 lab=up7}
C {lab_pin.sym} 800 4050 0 1 {name=l281 lab=outp}
C {lab_pin.sym} 760 4020 0 0 {name=l282 lab=loadb7}
C {lab_pin.sym} 800 4020 0 1 {name=l283 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 4020 0 0 {name=CP7 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3990 0 1 {name=l284 lab=up7}
C {lab_pin.sym} 1040 4050 0 1 {name=l285 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4020 0 0 {name=MSN7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3990 0 1 {name=l286 lab=outn}
C {lab_pin.sym} 1320 4050 0 1 {name=l287 lab=un7}
C {lab_pin.sym} 1280 4020 0 0 {name=l288 lab=load[7]}
C {lab_pin.sym} 1320 4020 0 1 {name=l289 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4240 0 0 {name=MTN7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4210 0 1 {name=l290 lab=un7}
C {lab_pin.sym} 20 4270 0 1 {name=l291 lab=outn}
C {lab_pin.sym} -20 4240 0 0 {name=l292 lab=loadb7}
C {lab_pin.sym} 20 4240 0 1 {name=l293 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 4240 0 0 {name=CN7 model=cap_cmim w=4.2u l=4.2u m=1 spiceprefix=X}
C {lab_pin.sym} 260 4210 0 1 {name=l294 lab=un7}
C {lab_pin.sym} 260 4270 0 1 {name=l295 lab=vss}
T {Estimated wire loads} -40 4390 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 4460 0 0 {name=cw_mp value=4.0f m=1}
C {lab_pin.sym} 0 4430 0 1 {name=l296 lab=mp}
C {lab_pin.sym} 0 4490 0 1 {name=l297 lab=vss}
T {20 um along four units} -40 4505 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 4460 0 0 {name=cw_mn value=4.0f m=1}
C {lab_pin.sym} 260 4430 0 1 {name=l298 lab=mn}
C {lab_pin.sym} 260 4490 0 1 {name=l299 lab=vss}
T {20 um along four units} 220 4505 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 4460 0 0 {name=cw_outp value=6.0f m=1}
C {lab_pin.sym} 520 4430 0 1 {name=l300 lab=outp}
C {lab_pin.sym} 520 4490 0 1 {name=l301 lab=vss}
T {30 um, four units and the next stage} 480 4505 0 0 0.2 0.2 {}
C {devices/capa.sym} 780 4460 0 0 {name=cw_outn value=6.0f m=1}
C {lab_pin.sym} 780 4430 0 1 {name=l302 lab=outn}
C {lab_pin.sym} 780 4490 0 1 {name=l303 lab=vss}
T {30 um, four units and the next stage} 740 4505 0 0 0.2 0.2 {}
