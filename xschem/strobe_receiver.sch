v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strobe_receiver.sch  Differential comparator pair to complementary CMOS} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
T {Bias} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vdd}
T {bias diode, an eighth of each tail} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RB w=0.5e-6 l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l11 lab=pbias}
C {lab_pin.sym} 260 30 0 1 {name=l12 lab=vss}
T {about 20 kohm, near 30 uA} 220 45 0 0 0.2 0.2 {}
T {Comparator A, oa high while inp is above inn} -40 150 0 0 0.3 0.3 {}
T {The input_amp delivers an edge of 2.9 mV/ps at typ, so 1 mV of offset here moves each strobe edge by 0.34 ps and the half-to-half skew by twice that. The pair, mirrors and restoring inverters are sized for matching, which took the receiver's own skew over twelve seeds from 9.8 ps to 7.3 ps rms at typ.} -40 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MTA l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l14 lab=ta}
C {lab_pin.sym} -20 220 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=vdd}
T {tail near 240 uA, twice the first, for the wider pair} -40 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=M1A l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 280 250 0 1 {name=l18 lab=xa}
C {lab_pin.sym} 240 220 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 280 220 0 1 {name=l20 lab=ta}
T {L=0.2u lowers Vth for the 0.2 to 0.5 V input CM; 8u for gm over the mirror's mismatch} 220 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 220 0 0 {name=M2A l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 1 {name=l21 lab=ta}
C {lab_pin.sym} 540 250 0 1 {name=l22 lab=oa}
C {lab_pin.sym} 500 220 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 540 220 0 1 {name=l24 lab=ta}
T {matches M1A} 480 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 220 0 0 {name=M3A l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 1 {name=l25 lab=xa}
C {lab_pin.sym} 800 250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 800 220 0 1 {name=l28 lab=vss}
T {mirror diode, 8 um2 for matching} 740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M4A l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=l29 lab=oa}
C {lab_pin.sym} 1060 250 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l31 lab=xa}
C {lab_pin.sym} 1060 220 0 1 {name=l32 lab=vss}
T {matches M3A} 1000 265 0 0 0.2 0.2 {}
T {Comparator B, inputs exchanged} -40 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MTB l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=tb}
C {lab_pin.sym} -20 440 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
T {matches MTA} -40 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 440 0 0 {name=M1B l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l37 lab=tb}
C {lab_pin.sym} 280 470 0 1 {name=l38 lab=xb}
C {lab_pin.sym} 240 440 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 280 440 0 1 {name=l40 lab=tb}
T {matches M1A} 220 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 440 0 0 {name=M2B l=0.2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l41 lab=tb}
C {lab_pin.sym} 540 470 0 1 {name=l42 lab=ob}
C {lab_pin.sym} 500 440 0 0 {name=l43 lab=inp}
C {lab_pin.sym} 540 440 0 1 {name=l44 lab=tb}
T {matches M1A} 480 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 440 0 0 {name=M3B l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l45 lab=xb}
C {lab_pin.sym} 800 470 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l47 lab=xb}
C {lab_pin.sym} 800 440 0 1 {name=l48 lab=vss}
T {matches M3A} 740 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=M4B l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l49 lab=ob}
C {lab_pin.sym} 1060 470 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1020 440 0 0 {name=l51 lab=xb}
C {lab_pin.sym} 1060 440 0 1 {name=l52 lab=vss}
T {matches M3A} 1000 485 0 0 0.2 0.2 {}
T {Restoring inverters and edge averaging} -40 590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPCP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l54 lab=dp}
C {lab_pin.sym} -20 660 0 0 {name=l55 lab=oa}
C {lab_pin.sym} 20 660 0 1 {name=l56 lab=vdd}
T {trip near 0.5 V, the middle of the oa swing; 3u for matching} -40 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MNCP l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 1 {name=l57 lab=dp}
C {lab_pin.sym} 280 690 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l59 lab=oa}
C {lab_pin.sym} 280 660 0 1 {name=l60 lab=vss}
T {equal to MPCP to lower the trip} 220 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MPCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 540 690 0 1 {name=l62 lab=dn}
C {lab_pin.sym} 500 660 0 0 {name=l63 lab=ob}
C {lab_pin.sym} 540 660 0 1 {name=l64 lab=vdd}
T {matches MPCP} 480 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MNCN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 1 {name=l65 lab=dn}
C {lab_pin.sym} 800 690 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 760 660 0 0 {name=l67 lab=ob}
C {lab_pin.sym} 800 660 0 1 {name=l68 lab=vss}
T {matches MNCP} 740 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MPXP l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1060 690 0 1 {name=l70 lab=dn}
C {lab_pin.sym} 1020 660 0 0 {name=l71 lab=dp}
C {lab_pin.sym} 1060 660 0 1 {name=l72 lab=vdd}
T {strong cross-coupling averages the oa and ob edges} 1000 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MNXP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l73 lab=dn}
C {lab_pin.sym} 1320 690 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l75 lab=dp}
C {lab_pin.sym} 1320 660 0 1 {name=l76 lab=vss}
T {with MPXP, 0.8 of the inverter} 1260 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPXN l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l78 lab=dp}
C {lab_pin.sym} -20 880 0 0 {name=l79 lab=dn}
C {lab_pin.sym} 20 880 0 1 {name=l80 lab=vdd}
T {matches MPXP} -40 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MNXN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l81 lab=dp}
C {lab_pin.sym} 280 910 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l83 lab=dn}
C {lab_pin.sym} 280 880 0 1 {name=l84 lab=vss}
T {matches MNXP} 220 925 0 0 0.2 0.2 {}
T {Output drivers} -40 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPDP l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l86 lab=outp}
C {lab_pin.sym} -20 1100 0 0 {name=l87 lab=dp}
C {lab_pin.sym} 20 1100 0 1 {name=l88 lab=vdd}
T {drives the swap gates and the line input, both four times their first size} -40 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1100 0 0 {name=MNDP l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 280 1130 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 240 1100 0 0 {name=l91 lab=dp}
C {lab_pin.sym} 280 1100 0 1 {name=l92 lab=vss}
T {half of MPDP} 220 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MPDN l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 540 1130 0 1 {name=l94 lab=outn}
C {lab_pin.sym} 500 1100 0 0 {name=l95 lab=dn}
C {lab_pin.sym} 540 1100 0 1 {name=l96 lab=vdd}
T {matches MPDP} 480 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1100 0 0 {name=MNDN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l97 lab=outn}
C {lab_pin.sym} 800 1130 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 760 1100 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 800 1100 0 1 {name=l100 lab=vss}
T {matches MNDP} 740 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1100 0 0 {name=MPYP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1070 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1060 1130 0 1 {name=l102 lab=outn}
C {lab_pin.sym} 1020 1100 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 1060 1100 0 1 {name=l104 lab=vdd}
T {aligns the output edges} 1000 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1100 0 0 {name=MNYP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 1320 1130 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l107 lab=outp}
C {lab_pin.sym} 1320 1100 0 1 {name=l108 lab=vss}
T {half of MPYP} 1260 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MPYN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l110 lab=outp}
C {lab_pin.sym} -20 1320 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 20 1320 0 1 {name=l112 lab=vdd}
T {matches MPYP} -40 1365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1320 0 0 {name=MNYN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1290 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 280 1350 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 240 1320 0 0 {name=l115 lab=outn}
C {lab_pin.sym} 280 1320 0 1 {name=l116 lab=vss}
T {matches MNYP} 220 1365 0 0 0.2 0.2 {}
T {Estimated wire loads} -40 1470 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1540 0 0 {name=cw_outp value=2.0f m=1}
C {lab_pin.sym} 0 1510 0 1 {name=l117 lab=outp}
C {lab_pin.sym} 0 1570 0 1 {name=l118 lab=vss}
T {10 um wire} -40 1585 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1540 0 0 {name=cw_outn value=2.0f m=1}
C {lab_pin.sym} 260 1510 0 1 {name=l119 lab=outn}
C {lab_pin.sym} 260 1570 0 1 {name=l120 lab=vss}
T {10 um wire} 220 1585 0 0 0.2 0.2 {}
