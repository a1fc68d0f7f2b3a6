v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pad_esd.sch  Kit ESD diode pair at one pad} -200 -260 0 0 0.4 0.4 {}
T {2 kV, the smaller kit size, 25 fF at VDD/2 of the pad's 150 fF} 60 -150 0 0 0.2 0.2 {}
T {2 kV, same rating as D1, 27 fF at VDD/2} 60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} 0 -70 0 1 {name=p2 lab=pad}
C {lab_pin.sym} -30 -100 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -30 100 0 0 {name=p4 lab=vdd}
C {lab_pin.sym} 0 70 0 1 {name=p5 lab=pad}
C {lab_pin.sym} 0 130 0 1 {name=p6 lab=vss}
C {iopin.sym} -240 -40 0 0 {name=p7 lab=pad}
C {iopin.sym} -240 0 0 0 {name=p8 lab=vdd}
C {iopin.sym} -240 40 0 0 {name=p9 lab=vss}
