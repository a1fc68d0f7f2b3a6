v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strobe_receiver.sch  AC-coupled differential to CMOS clock converter} -200 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l8 lab=ap}
T {coupling cap, input common mode is not needed} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l10 lab=bp}
C {lab_pin.sym} 240 0 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=vdd}
T {self-biased at its trip point, small so the bias current stays low} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l13 lab=bp}
C {lab_pin.sym} 540 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l15 lab=ap}
C {lab_pin.sym} 540 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rhigh.sym} 780 0 0 0 {name=RAP w=0.5e-6 l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 0 {name=l17 lab=bp}
C {lab_pin.sym} 780 30 0 0 {name=l18 lab=ap}
T {about 100 kohm, Miller-reduced value keeps the corner below 100 MHz} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l20 lab=cp}
C {lab_pin.sym} 1020 0 0 0 {name=l21 lab=bp}
C {lab_pin.sym} 1060 0 0 0 {name=l22 lab=vdd}
T {biased by stage A, second gain stage} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l23 lab=cp}
C {lab_pin.sym} 1320 30 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l25 lab=bp}
C {lab_pin.sym} 1320 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 220 0 0 {name=RBP w=0.5e-6 l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l27 lab=cp}
C {lab_pin.sym} 0 250 0 0 {name=l28 lab=bp}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 220 0 0 {name=MPCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 240 220 0 0 {name=l31 lab=cp}
C {lab_pin.sym} 280 220 0 0 {name=l32 lab=vdd}
T {restores full swing} 220 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 220 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 190 0 0 {name=l33 lab=dp}
C {lab_pin.sym} 540 250 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l35 lab=cp}
C {lab_pin.sym} 540 220 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 220 0 0 {name=MPDP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 760 220 0 0 {name=l39 lab=dp}
C {lab_pin.sym} 800 220 0 0 {name=l40 lab=vdd}
T {drives the swap gates and line input} 740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=MNDP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1060 250 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l43 lab=dp}
C {lab_pin.sym} 1060 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 220 0 0 {name=CN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 0 {name=l45 lab=inn}
C {lab_pin.sym} 1300 250 0 0 {name=l46 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MPAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l48 lab=bn}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=an}
C {lab_pin.sym} 20 440 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 440 0 0 {name=MNAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 0 {name=l51 lab=bn}
C {lab_pin.sym} 280 470 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l53 lab=an}
C {lab_pin.sym} 280 440 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rhigh.sym} 520 440 0 0 {name=RAN w=0.5e-6 l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 410 0 0 {name=l55 lab=bn}
C {lab_pin.sym} 520 470 0 0 {name=l56 lab=an}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 440 0 0 {name=MPBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 800 470 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 760 440 0 0 {name=l59 lab=bn}
C {lab_pin.sym} 800 440 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 440 0 0 {name=MNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 0 {name=l61 lab=cn}
C {lab_pin.sym} 1060 470 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1020 440 0 0 {name=l63 lab=bn}
C {lab_pin.sym} 1060 440 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 440 0 0 {name=RBN w=0.5e-6 l=34u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 410 0 0 {name=l65 lab=cn}
C {lab_pin.sym} 1300 470 0 0 {name=l66 lab=bn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPCN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l68 lab=dn}
C {lab_pin.sym} -20 660 0 0 {name=l69 lab=cn}
C {lab_pin.sym} 20 660 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=MNCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 630 0 0 {name=l71 lab=dn}
C {lab_pin.sym} 280 690 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l73 lab=cn}
C {lab_pin.sym} 280 660 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 660 0 0 {name=MPDN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 540 690 0 0 {name=l76 lab=outn}
C {lab_pin.sym} 500 660 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 540 660 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 660 0 0 {name=MNDN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 630 0 0 {name=l79 lab=outn}
C {lab_pin.sym} 800 690 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 760 660 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 800 660 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MPXP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1060 690 0 0 {name=l84 lab=dn}
C {lab_pin.sym} 1020 660 0 0 {name=l85 lab=dp}
C {lab_pin.sym} 1060 660 0 0 {name=l86 lab=vdd}
T {cross-coupled pair pulls the crossing to 50 % duty} 1000 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 660 0 0 {name=MNXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 630 0 0 {name=l87 lab=dn}
C {lab_pin.sym} 1320 690 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l89 lab=dp}
C {lab_pin.sym} 1320 660 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPXN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l92 lab=dp}
C {lab_pin.sym} -20 880 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 20 880 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MNXN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 0 {name=l95 lab=dp}
C {lab_pin.sym} 280 910 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l97 lab=dn}
C {lab_pin.sym} 280 880 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 880 0 0 {name=MPYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 540 910 0 0 {name=l100 lab=outn}
C {lab_pin.sym} 500 880 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 540 880 0 0 {name=l102 lab=vdd}
T {aligns the output edges} 480 925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 880 0 0 {name=MNYP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 800 910 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 760 880 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 800 880 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 880 0 0 {name=MPYN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1060 910 0 0 {name=l108 lab=outp}
C {lab_pin.sym} 1020 880 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 1060 880 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 880 0 0 {name=MNYN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 0 {name=l111 lab=outp}
C {lab_pin.sym} 1320 910 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 1280 880 0 0 {name=l113 lab=outn}
C {lab_pin.sym} 1320 880 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 0 1100 0 0 {name=cw_outp value=2.0f m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l115 lab=outp}
C {lab_pin.sym} 0 1130 0 0 {name=l116 lab=vss}
T {10 um wire} -40 1145 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 1100 0 0 {name=cw_outn value=2.0f m=1}
C {lab_pin.sym} 260 1070 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 260 1130 0 0 {name=l118 lab=vss}
T {10 um wire} 220 1145 0 0 0.2 0.2 {}
