v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {strongarm.sch  StrongARM sampler with 6-bit offset trim} -340 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=clk}
C {opin.sym} -160 -110 0 0 {name=p4 lab=outp}
C {opin.sym} -160 -80 0 0 {name=p5 lab=outn}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=trim[5:0]}
C {iopin.sym} -160 -20 0 0 {name=p7 lab=vdd}
C {iopin.sym} -160 10 0 0 {name=p8 lab=vss}
T {Input pair and tail} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {tail, evaluates while clk is high} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l13 lab=di_p}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 280 0 0 1 {name=l16 lab=vss}
T {input, sets gain and kickback} 220 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l17 lab=di_n}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 540 0 0 1 {name=l20 lab=vss}
T {matches M2} 480 45 0 0 0.2 0.2 {}
T {Regeneration} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=di_p}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {cross-coupled NMOS} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 280 230 0 1 {name=l26 lab=di_n}
C {lab_pin.sym} 240 200 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 280 200 0 1 {name=l28 lab=vss}
T {matches M4} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 540 230 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 500 200 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 540 200 0 1 {name=l32 lab=vdd}
T {cross-coupled PMOS} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 800 230 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 760 200 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 800 200 0 1 {name=l36 lab=vdd}
T {matches M6} 740 245 0 0 0.2 0.2 {}
T {Precharge while clk is low} -40 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l38 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=vdd}
T {output precharge} -40 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 430 0 1 {name=l42 lab=outn}
C {lab_pin.sym} 240 400 0 0 {name=l43 lab=clk}
C {lab_pin.sym} 280 400 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 540 430 0 1 {name=l46 lab=di_p}
C {lab_pin.sym} 500 400 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 540 400 0 1 {name=l48 lab=vdd}
T {1.5u refills the trim bank before evaluation} 480 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 400 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 800 430 0 1 {name=l50 lab=di_n}
C {lab_pin.sym} 760 400 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 800 400 0 1 {name=l52 lab=vdd}
T {matches M10} 740 445 0 0 0.2 0.2 {}
T {Trim decode} -40 530 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l54 lab=sign_b}
C {lab_pin.sym} -20 600 0 0 {name=l55 lab=trim[5]}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 1 {name=l57 lab=sign_b}
C {lab_pin.sym} 280 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 240 600 0 0 {name=l59 lab=trim[5]}
C {lab_pin.sym} 280 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=MP0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 540 630 0 1 {name=l62 lab=sel_p0}
C {lab_pin.sym} 500 600 0 0 {name=l63 lab=trim[0]}
C {lab_pin.sym} 540 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 600 0 0 {name=MP0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 800 630 0 1 {name=l66 lab=sel_p0}
C {lab_pin.sym} 760 600 0 0 {name=l67 lab=trim[5]}
C {lab_pin.sym} 800 600 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 600 0 0 {name=MP0c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l69 lab=sel_p0}
C {lab_pin.sym} 1060 630 0 1 {name=l70 lab=mp0_x}
C {lab_pin.sym} 1020 600 0 0 {name=l71 lab=trim[0]}
C {lab_pin.sym} 1060 600 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MP0d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l73 lab=mp0_x}
C {lab_pin.sym} 1320 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1280 600 0 0 {name=l75 lab=trim[5]}
C {lab_pin.sym} 1320 600 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP0e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l78 lab=and_p0}
C {lab_pin.sym} -20 800 0 0 {name=l79 lab=sel_p0}
C {lab_pin.sym} 20 800 0 1 {name=l80 lab=vdd}
T {drives a bank too, scaled like en} -40 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MP0f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l81 lab=and_p0}
C {lab_pin.sym} 280 830 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l83 lab=sel_p0}
C {lab_pin.sym} 280 800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 800 0 0 {name=MP0g l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 540 830 0 1 {name=l86 lab=en_p0}
C {lab_pin.sym} 500 800 0 0 {name=l87 lab=and_p0}
C {lab_pin.sym} 540 800 0 1 {name=l88 lab=vdd}
T {driver scaled with its capacitors, holds en steady} 480 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MP0h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l89 lab=en_p0}
C {lab_pin.sym} 800 830 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 760 800 0 0 {name=l91 lab=and_p0}
C {lab_pin.sym} 800 800 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 800 0 0 {name=MN0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1060 830 0 1 {name=l94 lab=sel_n0}
C {lab_pin.sym} 1020 800 0 0 {name=l95 lab=trim[0]}
C {lab_pin.sym} 1060 800 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MN0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1320 830 0 1 {name=l98 lab=sel_n0}
C {lab_pin.sym} 1280 800 0 0 {name=l99 lab=sign_b}
C {lab_pin.sym} 1320 800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN0c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l101 lab=sel_n0}
C {lab_pin.sym} 20 1030 0 1 {name=l102 lab=mn0_x}
C {lab_pin.sym} -20 1000 0 0 {name=l103 lab=trim[0]}
C {lab_pin.sym} 20 1000 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1000 0 0 {name=MN0d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 970 0 1 {name=l105 lab=mn0_x}
C {lab_pin.sym} 280 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 240 1000 0 0 {name=l107 lab=sign_b}
C {lab_pin.sym} 280 1000 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1000 0 0 {name=MN0e l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 540 1030 0 1 {name=l110 lab=and_n0}
C {lab_pin.sym} 500 1000 0 0 {name=l111 lab=sel_n0}
C {lab_pin.sym} 540 1000 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1000 0 0 {name=MN0f l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l113 lab=and_n0}
C {lab_pin.sym} 800 1030 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 760 1000 0 0 {name=l115 lab=sel_n0}
C {lab_pin.sym} 800 1000 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=MN0g l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 970 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1060 1030 0 1 {name=l118 lab=en_n0}
C {lab_pin.sym} 1020 1000 0 0 {name=l119 lab=and_n0}
C {lab_pin.sym} 1060 1000 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MN0h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l121 lab=en_n0}
C {lab_pin.sym} 1320 1030 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1280 1000 0 0 {name=l123 lab=and_n0}
C {lab_pin.sym} 1320 1000 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l126 lab=sel_p1}
C {lab_pin.sym} -20 1200 0 0 {name=l127 lab=trim[1]}
C {lab_pin.sym} 20 1200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=MP1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 280 1230 0 1 {name=l130 lab=sel_p1}
C {lab_pin.sym} 240 1200 0 0 {name=l131 lab=trim[5]}
C {lab_pin.sym} 280 1200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=MP1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1170 0 1 {name=l133 lab=sel_p1}
C {lab_pin.sym} 540 1230 0 1 {name=l134 lab=mp1_x}
C {lab_pin.sym} 500 1200 0 0 {name=l135 lab=trim[1]}
C {lab_pin.sym} 540 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=MP1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l137 lab=mp1_x}
C {lab_pin.sym} 800 1230 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 760 1200 0 0 {name=l139 lab=trim[5]}
C {lab_pin.sym} 800 1200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1200 0 0 {name=MP1e l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 1230 0 1 {name=l142 lab=and_p1}
C {lab_pin.sym} 1020 1200 0 0 {name=l143 lab=sel_p1}
C {lab_pin.sym} 1060 1200 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MP1f l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l145 lab=and_p1}
C {lab_pin.sym} 1320 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1280 1200 0 0 {name=l147 lab=sel_p1}
C {lab_pin.sym} 1320 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP1g l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 1430 0 1 {name=l150 lab=en_p1}
C {lab_pin.sym} -20 1400 0 0 {name=l151 lab=and_p1}
C {lab_pin.sym} 20 1400 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1400 0 0 {name=MP1h l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l153 lab=en_p1}
C {lab_pin.sym} 280 1430 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 240 1400 0 0 {name=l155 lab=and_p1}
C {lab_pin.sym} 280 1400 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1400 0 0 {name=MN1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 540 1430 0 1 {name=l158 lab=sel_n1}
C {lab_pin.sym} 500 1400 0 0 {name=l159 lab=trim[1]}
C {lab_pin.sym} 540 1400 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1400 0 0 {name=MN1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 800 1430 0 1 {name=l162 lab=sel_n1}
C {lab_pin.sym} 760 1400 0 0 {name=l163 lab=sign_b}
C {lab_pin.sym} 800 1400 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1400 0 0 {name=MN1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l165 lab=sel_n1}
C {lab_pin.sym} 1060 1430 0 1 {name=l166 lab=mn1_x}
C {lab_pin.sym} 1020 1400 0 0 {name=l167 lab=trim[1]}
C {lab_pin.sym} 1060 1400 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MN1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l169 lab=mn1_x}
C {lab_pin.sym} 1320 1430 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1280 1400 0 0 {name=l171 lab=sign_b}
C {lab_pin.sym} 1320 1400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MN1e l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 20 1630 0 1 {name=l174 lab=and_n1}
C {lab_pin.sym} -20 1600 0 0 {name=l175 lab=sel_n1}
C {lab_pin.sym} 20 1600 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MN1f l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l177 lab=and_n1}
C {lab_pin.sym} 280 1630 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 240 1600 0 0 {name=l179 lab=sel_n1}
C {lab_pin.sym} 280 1600 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MN1g l=0.13u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 540 1630 0 1 {name=l182 lab=en_n1}
C {lab_pin.sym} 500 1600 0 0 {name=l183 lab=and_n1}
C {lab_pin.sym} 540 1600 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MN1h l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l185 lab=en_n1}
C {lab_pin.sym} 800 1630 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 760 1600 0 0 {name=l187 lab=and_n1}
C {lab_pin.sym} 800 1600 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1600 0 0 {name=MP2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1060 1630 0 1 {name=l190 lab=sel_p2}
C {lab_pin.sym} 1020 1600 0 0 {name=l191 lab=trim[2]}
C {lab_pin.sym} 1060 1600 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1600 0 0 {name=MP2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1320 1630 0 1 {name=l194 lab=sel_p2}
C {lab_pin.sym} 1280 1600 0 0 {name=l195 lab=trim[5]}
C {lab_pin.sym} 1320 1600 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MP2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l197 lab=sel_p2}
C {lab_pin.sym} 20 1830 0 1 {name=l198 lab=mp2_x}
C {lab_pin.sym} -20 1800 0 0 {name=l199 lab=trim[2]}
C {lab_pin.sym} 20 1800 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=MP2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 1 {name=l201 lab=mp2_x}
C {lab_pin.sym} 280 1830 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 240 1800 0 0 {name=l203 lab=trim[5]}
C {lab_pin.sym} 280 1800 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1800 0 0 {name=MP2e l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 540 1830 0 1 {name=l206 lab=and_p2}
C {lab_pin.sym} 500 1800 0 0 {name=l207 lab=sel_p2}
C {lab_pin.sym} 540 1800 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1800 0 0 {name=MP2f l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l209 lab=and_p2}
C {lab_pin.sym} 800 1830 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 760 1800 0 0 {name=l211 lab=sel_p2}
C {lab_pin.sym} 800 1800 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1800 0 0 {name=MP2g l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 1060 1830 0 1 {name=l214 lab=en_p2}
C {lab_pin.sym} 1020 1800 0 0 {name=l215 lab=and_p2}
C {lab_pin.sym} 1060 1800 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MP2h l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l217 lab=en_p2}
C {lab_pin.sym} 1320 1830 0 1 {name=l218 lab=vss}
C {lab_pin.sym} 1280 1800 0 0 {name=l219 lab=and_p2}
C {lab_pin.sym} 1320 1800 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MN2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 20 2030 0 1 {name=l222 lab=sel_n2}
C {lab_pin.sym} -20 2000 0 0 {name=l223 lab=trim[2]}
C {lab_pin.sym} 20 2000 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2000 0 0 {name=MN2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1970 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 280 2030 0 1 {name=l226 lab=sel_n2}
C {lab_pin.sym} 240 2000 0 0 {name=l227 lab=sign_b}
C {lab_pin.sym} 280 2000 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2000 0 0 {name=MN2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l229 lab=sel_n2}
C {lab_pin.sym} 540 2030 0 1 {name=l230 lab=mn2_x}
C {lab_pin.sym} 500 2000 0 0 {name=l231 lab=trim[2]}
C {lab_pin.sym} 540 2000 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2000 0 0 {name=MN2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1970 0 1 {name=l233 lab=mn2_x}
C {lab_pin.sym} 800 2030 0 1 {name=l234 lab=vss}
C {lab_pin.sym} 760 2000 0 0 {name=l235 lab=sign_b}
C {lab_pin.sym} 800 2000 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2000 0 0 {name=MN2e l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 1060 2030 0 1 {name=l238 lab=and_n2}
C {lab_pin.sym} 1020 2000 0 0 {name=l239 lab=sel_n2}
C {lab_pin.sym} 1060 2000 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MN2f l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l241 lab=and_n2}
C {lab_pin.sym} 1320 2030 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1280 2000 0 0 {name=l243 lab=sel_n2}
C {lab_pin.sym} 1320 2000 0 1 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MN2g l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 20 2230 0 1 {name=l246 lab=en_n2}
C {lab_pin.sym} -20 2200 0 0 {name=l247 lab=and_n2}
C {lab_pin.sym} 20 2200 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2200 0 0 {name=MN2h l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2170 0 1 {name=l249 lab=en_n2}
C {lab_pin.sym} 280 2230 0 1 {name=l250 lab=vss}
C {lab_pin.sym} 240 2200 0 0 {name=l251 lab=and_n2}
C {lab_pin.sym} 280 2200 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2200 0 0 {name=MP3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2170 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 540 2230 0 1 {name=l254 lab=sel_p3}
C {lab_pin.sym} 500 2200 0 0 {name=l255 lab=trim[3]}
C {lab_pin.sym} 540 2200 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2200 0 0 {name=MP3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2170 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 800 2230 0 1 {name=l258 lab=sel_p3}
C {lab_pin.sym} 760 2200 0 0 {name=l259 lab=trim[5]}
C {lab_pin.sym} 800 2200 0 1 {name=l260 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2200 0 0 {name=MP3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l261 lab=sel_p3}
C {lab_pin.sym} 1060 2230 0 1 {name=l262 lab=mp3_x}
C {lab_pin.sym} 1020 2200 0 0 {name=l263 lab=trim[3]}
C {lab_pin.sym} 1060 2200 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MP3d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l265 lab=mp3_x}
C {lab_pin.sym} 1320 2230 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1280 2200 0 0 {name=l267 lab=trim[5]}
C {lab_pin.sym} 1320 2200 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MP3e l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l270 lab=and_p3}
C {lab_pin.sym} -20 2400 0 0 {name=l271 lab=sel_p3}
C {lab_pin.sym} 20 2400 0 1 {name=l272 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2400 0 0 {name=MP3f l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2370 0 1 {name=l273 lab=and_p3}
C {lab_pin.sym} 280 2430 0 1 {name=l274 lab=vss}
C {lab_pin.sym} 240 2400 0 0 {name=l275 lab=sel_p3}
C {lab_pin.sym} 280 2400 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2400 0 0 {name=MP3g l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 540 2430 0 1 {name=l278 lab=en_p3}
C {lab_pin.sym} 500 2400 0 0 {name=l279 lab=and_p3}
C {lab_pin.sym} 540 2400 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=MP3h l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l281 lab=en_p3}
C {lab_pin.sym} 800 2430 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 760 2400 0 0 {name=l283 lab=and_p3}
C {lab_pin.sym} 800 2400 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2400 0 0 {name=MN3a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1060 2430 0 1 {name=l286 lab=sel_n3}
C {lab_pin.sym} 1020 2400 0 0 {name=l287 lab=trim[3]}
C {lab_pin.sym} 1060 2400 0 1 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2400 0 0 {name=MN3b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1320 2430 0 1 {name=l290 lab=sel_n3}
C {lab_pin.sym} 1280 2400 0 0 {name=l291 lab=sign_b}
C {lab_pin.sym} 1320 2400 0 1 {name=l292 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN3c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l293 lab=sel_n3}
C {lab_pin.sym} 20 2630 0 1 {name=l294 lab=mn3_x}
C {lab_pin.sym} -20 2600 0 0 {name=l295 lab=trim[3]}
C {lab_pin.sym} 20 2600 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=MN3d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 1 {name=l297 lab=mn3_x}
C {lab_pin.sym} 280 2630 0 1 {name=l298 lab=vss}
C {lab_pin.sym} 240 2600 0 0 {name=l299 lab=sign_b}
C {lab_pin.sym} 280 2600 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2600 0 0 {name=MN3e l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2570 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} 540 2630 0 1 {name=l302 lab=and_n3}
C {lab_pin.sym} 500 2600 0 0 {name=l303 lab=sel_n3}
C {lab_pin.sym} 540 2600 0 1 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2600 0 0 {name=MN3f l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2570 0 1 {name=l305 lab=and_n3}
C {lab_pin.sym} 800 2630 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 760 2600 0 0 {name=l307 lab=sel_n3}
C {lab_pin.sym} 800 2600 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2600 0 0 {name=MN3g l=0.13u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1060 2630 0 1 {name=l310 lab=en_n3}
C {lab_pin.sym} 1020 2600 0 0 {name=l311 lab=and_n3}
C {lab_pin.sym} 1060 2600 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MN3h l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l313 lab=en_n3}
C {lab_pin.sym} 1320 2630 0 1 {name=l314 lab=vss}
C {lab_pin.sym} 1280 2600 0 0 {name=l315 lab=and_n3}
C {lab_pin.sym} 1320 2600 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MP4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 20 2830 0 1 {name=l318 lab=sel_p4}
C {lab_pin.sym} -20 2800 0 0 {name=l319 lab=trim[4]}
C {lab_pin.sym} 20 2800 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2800 0 0 {name=MP4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2770 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 280 2830 0 1 {name=l322 lab=sel_p4}
C {lab_pin.sym} 240 2800 0 0 {name=l323 lab=trim[5]}
C {lab_pin.sym} 280 2800 0 1 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2800 0 0 {name=MP4c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2770 0 1 {name=l325 lab=sel_p4}
C {lab_pin.sym} 540 2830 0 1 {name=l326 lab=mp4_x}
C {lab_pin.sym} 500 2800 0 0 {name=l327 lab=trim[4]}
C {lab_pin.sym} 540 2800 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2800 0 0 {name=MP4d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2770 0 1 {name=l329 lab=mp4_x}
C {lab_pin.sym} 800 2830 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 760 2800 0 0 {name=l331 lab=trim[5]}
C {lab_pin.sym} 800 2800 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2800 0 0 {name=MP4e l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1060 2830 0 1 {name=l334 lab=and_p4}
C {lab_pin.sym} 1020 2800 0 0 {name=l335 lab=sel_p4}
C {lab_pin.sym} 1060 2800 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=MP4f l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 1 {name=l337 lab=and_p4}
C {lab_pin.sym} 1320 2830 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 1280 2800 0 0 {name=l339 lab=sel_p4}
C {lab_pin.sym} 1320 2800 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MP4g l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 20 3030 0 1 {name=l342 lab=en_p4}
C {lab_pin.sym} -20 3000 0 0 {name=l343 lab=and_p4}
C {lab_pin.sym} 20 3000 0 1 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3000 0 0 {name=MP4h l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2970 0 1 {name=l345 lab=en_p4}
C {lab_pin.sym} 280 3030 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 240 3000 0 0 {name=l347 lab=and_p4}
C {lab_pin.sym} 280 3000 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3000 0 0 {name=MN4a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 540 3030 0 1 {name=l350 lab=sel_n4}
C {lab_pin.sym} 500 3000 0 0 {name=l351 lab=trim[4]}
C {lab_pin.sym} 540 3000 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3000 0 0 {name=MN4b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l353 lab=vdd}
C {lab_pin.sym} 800 3030 0 1 {name=l354 lab=sel_n4}
C {lab_pin.sym} 760 3000 0 0 {name=l355 lab=sign_b}
C {lab_pin.sym} 800 3000 0 1 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3000 0 0 {name=MN4c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 1 {name=l357 lab=sel_n4}
C {lab_pin.sym} 1060 3030 0 1 {name=l358 lab=mn4_x}
C {lab_pin.sym} 1020 3000 0 0 {name=l359 lab=trim[4]}
C {lab_pin.sym} 1060 3000 0 1 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3000 0 0 {name=MN4d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 1 {name=l361 lab=mn4_x}
C {lab_pin.sym} 1320 3030 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 1280 3000 0 0 {name=l363 lab=sign_b}
C {lab_pin.sym} 1320 3000 0 1 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MN4e l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l365 lab=vdd}
C {lab_pin.sym} 20 3230 0 1 {name=l366 lab=and_n4}
C {lab_pin.sym} -20 3200 0 0 {name=l367 lab=sel_n4}
C {lab_pin.sym} 20 3200 0 1 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3200 0 0 {name=MN4f l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3170 0 1 {name=l369 lab=and_n4}
C {lab_pin.sym} 280 3230 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 240 3200 0 0 {name=l371 lab=sel_n4}
C {lab_pin.sym} 280 3200 0 1 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3200 0 0 {name=MN4g l=0.13u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 540 3230 0 1 {name=l374 lab=en_n4}
C {lab_pin.sym} 500 3200 0 0 {name=l375 lab=and_n4}
C {lab_pin.sym} 540 3200 0 1 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3200 0 0 {name=MN4h l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3170 0 1 {name=l377 lab=en_n4}
C {lab_pin.sym} 800 3230 0 1 {name=l378 lab=vss}
C {lab_pin.sym} 760 3200 0 0 {name=l379 lab=and_n4}
C {lab_pin.sym} 800 3200 0 1 {name=l380 lab=vss}
T {Switched MOS capacitors, added on the selected side} -40 3330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3400 0 0 {name=MCP0 l=0.44u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l381 lab=en_p0}
C {lab_pin.sym} 20 3430 0 1 {name=l382 lab=en_p0}
C {lab_pin.sym} -20 3400 0 0 {name=l383 lab=di_p}
C {lab_pin.sym} 20 3400 0 1 {name=l384 lab=vss}
T {unit L=0.44u: at 0.32u the wiring of the drawn
arrays held sampler_trim at 1.75 mV a code
at slow_cold (extracted layout)} -40 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3400 0 0 {name=MCN0 l=0.44u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3370 0 1 {name=l385 lab=en_n0}
C {lab_pin.sym} 280 3430 0 1 {name=l386 lab=en_n0}
C {lab_pin.sym} 240 3400 0 0 {name=l387 lab=di_n}
C {lab_pin.sym} 280 3400 0 1 {name=l388 lab=vss}
T {long L keeps overlap small against the channel} 220 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3400 0 0 {name=MCP1 l=0.44u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l389 lab=en_p1}
C {lab_pin.sym} 540 3430 0 1 {name=l390 lab=en_p1}
C {lab_pin.sym} 500 3400 0 0 {name=l391 lab=di_p}
C {lab_pin.sym} 540 3400 0 1 {name=l392 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3400 0 0 {name=MCN1 l=0.44u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3370 0 1 {name=l393 lab=en_n1}
C {lab_pin.sym} 800 3430 0 1 {name=l394 lab=en_n1}
C {lab_pin.sym} 760 3400 0 0 {name=l395 lab=di_n}
C {lab_pin.sym} 800 3400 0 1 {name=l396 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3400 0 0 {name=MCP2 l=0.44u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3370 0 1 {name=l397 lab=en_p2}
C {lab_pin.sym} 1060 3430 0 1 {name=l398 lab=en_p2}
C {lab_pin.sym} 1020 3400 0 0 {name=l399 lab=di_p}
C {lab_pin.sym} 1060 3400 0 1 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3400 0 0 {name=MCN2 l=0.44u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3370 0 1 {name=l401 lab=en_n2}
C {lab_pin.sym} 1320 3430 0 1 {name=l402 lab=en_n2}
C {lab_pin.sym} 1280 3400 0 0 {name=l403 lab=di_n}
C {lab_pin.sym} 1320 3400 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MCP3 l=0.44u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=l405 lab=en_p3}
C {lab_pin.sym} 20 3630 0 1 {name=l406 lab=en_p3}
C {lab_pin.sym} -20 3600 0 0 {name=l407 lab=di_p}
C {lab_pin.sym} 20 3600 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3600 0 0 {name=MCN3 l=0.44u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3570 0 1 {name=l409 lab=en_n3}
C {lab_pin.sym} 280 3630 0 1 {name=l410 lab=en_n3}
C {lab_pin.sym} 240 3600 0 0 {name=l411 lab=di_n}
C {lab_pin.sym} 280 3600 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3600 0 0 {name=MCP4 l=0.44u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3570 0 1 {name=l413 lab=en_p4}
C {lab_pin.sym} 540 3630 0 1 {name=l414 lab=en_p4}
C {lab_pin.sym} 500 3600 0 0 {name=l415 lab=di_p}
C {lab_pin.sym} 540 3600 0 1 {name=l416 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3600 0 0 {name=MCN4 l=0.44u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3570 0 1 {name=l417 lab=en_n4}
C {lab_pin.sym} 800 3630 0 1 {name=l418 lab=en_n4}
C {lab_pin.sym} 760 3600 0 0 {name=l419 lab=di_n}
C {lab_pin.sym} 800 3600 0 1 {name=l420 lab=vss}
T {Switched MOS capacitors, removed from the other side} -40 3730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3800 0 0 {name=MRP0 l=0.44u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3770 0 1 {name=l421 lab=and_n0}
C {lab_pin.sym} 20 3830 0 1 {name=l422 lab=and_n0}
C {lab_pin.sym} -20 3800 0 0 {name=l423 lab=di_p}
C {lab_pin.sym} 20 3800 0 1 {name=l424 lab=vss}
T {on at code 0, switched off with MCN0} -40 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3800 0 0 {name=MRN0 l=0.44u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3770 0 1 {name=l425 lab=and_p0}
C {lab_pin.sym} 280 3830 0 1 {name=l426 lab=and_p0}
C {lab_pin.sym} 240 3800 0 0 {name=l427 lab=di_n}
C {lab_pin.sym} 280 3800 0 1 {name=l428 lab=vss}
T {on at code 0, switched off with MCP0} 220 3845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3800 0 0 {name=MRP1 l=0.44u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3770 0 1 {name=l429 lab=and_n1}
C {lab_pin.sym} 540 3830 0 1 {name=l430 lab=and_n1}
C {lab_pin.sym} 500 3800 0 0 {name=l431 lab=di_p}
C {lab_pin.sym} 540 3800 0 1 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3800 0 0 {name=MRN1 l=0.44u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3770 0 1 {name=l433 lab=and_p1}
C {lab_pin.sym} 800 3830 0 1 {name=l434 lab=and_p1}
C {lab_pin.sym} 760 3800 0 0 {name=l435 lab=di_n}
C {lab_pin.sym} 800 3800 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3800 0 0 {name=MRP2 l=0.44u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3770 0 1 {name=l437 lab=and_n2}
C {lab_pin.sym} 1060 3830 0 1 {name=l438 lab=and_n2}
C {lab_pin.sym} 1020 3800 0 0 {name=l439 lab=di_p}
C {lab_pin.sym} 1060 3800 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3800 0 0 {name=MRN2 l=0.44u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 3770 0 1 {name=l441 lab=and_p2}
C {lab_pin.sym} 1320 3830 0 1 {name=l442 lab=and_p2}
C {lab_pin.sym} 1280 3800 0 0 {name=l443 lab=di_n}
C {lab_pin.sym} 1320 3800 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MRP3 l=0.44u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 1 {name=l445 lab=and_n3}
C {lab_pin.sym} 20 4030 0 1 {name=l446 lab=and_n3}
C {lab_pin.sym} -20 4000 0 0 {name=l447 lab=di_p}
C {lab_pin.sym} 20 4000 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 4000 0 0 {name=MRN3 l=0.44u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3970 0 1 {name=l449 lab=and_p3}
C {lab_pin.sym} 280 4030 0 1 {name=l450 lab=and_p3}
C {lab_pin.sym} 240 4000 0 0 {name=l451 lab=di_n}
C {lab_pin.sym} 280 4000 0 1 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4000 0 0 {name=MRP4 l=0.44u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3970 0 1 {name=l453 lab=and_n4}
C {lab_pin.sym} 540 4030 0 1 {name=l454 lab=and_n4}
C {lab_pin.sym} 500 4000 0 0 {name=l455 lab=di_p}
C {lab_pin.sym} 540 4000 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 4000 0 0 {name=MRN4 l=0.44u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 3970 0 1 {name=l457 lab=and_p4}
C {lab_pin.sym} 800 4030 0 1 {name=l458 lab=and_p4}
C {lab_pin.sym} 760 4000 0 0 {name=l459 lab=di_n}
C {lab_pin.sym} 800 4000 0 1 {name=l460 lab=vss}
