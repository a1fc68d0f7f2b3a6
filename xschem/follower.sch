v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {follower.sch  PMOS source-follower pair, own n-wells} -340 -320 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=inn}
C {opin.sym} -160 -140 0 0 {name=p3 lab=outp}
C {opin.sym} -160 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} -160 -80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -160 -50 0 0 {name=p6 lab=vss}
T {Followers} -40 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=outp}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=outp}
T {own n-well, no body effect; 18 um so that a sampler in evaluation barely delays its output (half-to-half skew)} -40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l11 lab=outn}
C {lab_pin.sym} 280 30 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=outn}
T {matches M1} 220 45 0 0 0.2 0.2 {}
T {Current sources and bias} -40 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M3 l=0.5u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l16 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=fbias}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=vdd}
T {source, 12 times the bias branch, same current density as M1 keeps the output common mode} -40 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M4 l=0.5u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 170 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 280 230 0 1 {name=l20 lab=outn}
C {lab_pin.sym} 240 200 0 0 {name=l21 lab=fbias}
C {lab_pin.sym} 280 200 0 1 {name=l22 lab=vdd}
T {matches M3} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 170 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 540 230 0 1 {name=l24 lab=fbias}
C {lab_pin.sym} 500 200 0 0 {name=l25 lab=fbias}
C {lab_pin.sym} 540 200 0 1 {name=l26 lab=vdd}
T {bias diode} 480 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 1 {name=l27 lab=fbias}
C {lab_pin.sym} 780 230 0 1 {name=l28 lab=vss}
T {bias current tracks the amplifier loads} 740 245 0 0 0.2 0.2 {}
