v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {input_amp.sch  Halving dividers and PMOS input amplifier} -340 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=cal}
C {opin.sym} -160 -110 0 0 {name=p4 lab=outp}
C {opin.sym} -160 -80 0 0 {name=p5 lab=outn}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=vdd}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=vss}
T {Pad-side divider and calibration switches} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=top_p}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=calb}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=vss}
T {run switch, L=0.5u conducts far better at slow_cold} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=top_p}
C {lab_pin.sym} 280 30 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=vdd}
T {run switch, PMOS half} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=inn}
C {lab_pin.sym} 540 30 0 1 {name=l17 lab=top_p}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=vss}
T {calibration switch to the reference} 480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l20 lab=top_p}
C {lab_pin.sym} 800 30 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=vdd}
T {calibration switch, PMOS half} 740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R1 w=1u l=27.55u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l24 lab=top_p}
C {lab_pin.sym} 1040 30 0 1 {name=l25 lab=mid_p}
T {top leg 39 kOhm, 1 kOhm short for the switch} 1000 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=R2 w=1u l=28.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l26 lab=mid_p}
C {lab_pin.sym} 1300 30 0 1 {name=l27 lab=vss}
T {bottom leg 40 kOhm} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=10.15u l=10.15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l28 lab=inp}
C {lab_pin.sym} 0 230 0 1 {name=l29 lab=mid_p}
T {156 fF, C2 plus the 25 fF load at mid_p} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C2 model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l30 lab=mid_p}
C {lab_pin.sym} 260 230 0 1 {name=l31 lab=vss}
T {131 fF, five times the load at mid_p} 220 245 0 0 0.2 0.2 {}
T {Reference-side divider} -40 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l32 lab=inn}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=top_n}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l35 lab=vss}
T {always-on copy of the run switch} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l36 lab=top_n}
C {lab_pin.sym} 280 430 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 400 0 1 {name=l39 lab=vdd}
T {always-on copy, PMOS half} 220 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 520 400 0 0 {name=R3 w=1u l=27.55u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 1 {name=l40 lab=top_n}
C {lab_pin.sym} 520 430 0 1 {name=l41 lab=mid_n}
T {matches R1} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 400 0 0 {name=R4 w=1u l=28.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 370 0 1 {name=l42 lab=mid_n}
C {lab_pin.sym} 780 430 0 1 {name=l43 lab=vss}
T {matches R2} 740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 400 0 0 {name=C3 model=cap_cmim w=10.15u l=10.15u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l44 lab=inn}
C {lab_pin.sym} 1040 430 0 1 {name=l45 lab=mid_n}
T {matches C1} 1000 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 400 0 0 {name=C4 model=cap_cmim w=9.3u l=9.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l46 lab=mid_n}
C {lab_pin.sym} 1300 430 0 1 {name=l47 lab=vss}
T {matches C2} 1260 445 0 0 0.2 0.2 {}
T {PMOS pair, tail and loads} -40 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l48 lab=tail}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=outn}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=mid_p}
C {lab_pin.sym} 20 600 0 1 {name=l51 lab=tail}
T {pair, body on the tail for headroom} -40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M8 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l52 lab=tail}
C {lab_pin.sym} 280 630 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 240 600 0 0 {name=l54 lab=mid_n}
C {lab_pin.sym} 280 600 0 1 {name=l55 lab=tail}
T {pair, matches M7} 220 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M9 l=0.3u w=8u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 540 630 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 500 600 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 540 600 0 1 {name=l59 lab=vdd}
T {tail, 8 times the bias branch, low Vdsat} 480 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=R5 w=0.5u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 1 {name=l60 lab=outp}
C {lab_pin.sym} 780 630 0 1 {name=l61 lab=vss}
T {load, sets the output common mode} 740 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=R6 w=0.5u l=8.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 1 {name=l62 lab=outn}
C {lab_pin.sym} 1040 630 0 1 {name=l63 lab=vss}
T {load, matches R5} 1000 645 0 0 0.2 0.2 {}
C {capa.sym} 1300 600 0 0 {name=cw_outp m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 570 0 1 {name=l64 lab=outp}
C {lab_pin.sym} 1300 630 0 1 {name=l65 lab=vss}
T {30 um to the followers} 1260 645 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=cw_outn m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 1 {name=l66 lab=outn}
C {lab_pin.sym} 0 830 0 1 {name=l67 lab=vss}
T {30 um to the followers} -40 845 0 0 0.2 0.2 {}
T {Bias and calibration inverter} -40 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M10 l=0.3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l69 lab=pbias}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 20 1000 0 1 {name=l71 lab=vdd}
T {bias diode, 1/8 of the tail} -40 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=R7 w=0.5u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 1 {name=l72 lab=pbias}
C {lab_pin.sym} 260 1030 0 1 {name=l73 lab=vss}
T {bias current tracks the load resistors} 220 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 540 1030 0 1 {name=l75 lab=calb}
C {lab_pin.sym} 500 1000 0 0 {name=l76 lab=cal}
C {lab_pin.sym} 540 1000 0 1 {name=l77 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l78 lab=calb}
C {lab_pin.sym} 800 1030 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 760 1000 0 0 {name=l80 lab=cal}
C {lab_pin.sym} 800 1000 0 1 {name=l81 lab=vss}
