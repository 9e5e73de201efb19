v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulls the mirror gates down until the replica npn conducts} 0 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=sense}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=ny}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vdd}
T {wide, beats M2 at a third of the npn current} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=p5 lab=ny}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=p8 lab=vss}
T {weak pull-down, about 0.2 uA once running} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=ny}
C {lab_pin.sym} 420 30 0 0 {name=p11 lab=nk}
C {lab_pin.sym} 420 0 0 0 {name=p12 lab=vdd}
T {inverter} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=p13 lab=nk}
C {lab_pin.sym} 580 0 0 0 {name=p14 lab=ny}
C {lab_pin.sym} 620 30 0 0 {name=p15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=p16 lab=vss}
T {inverter} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=p17 lab=vg}
C {lab_pin.sym} 780 0 0 0 {name=p18 lab=nk}
C {lab_pin.sym} 820 30 0 0 {name=p19 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=p20 lab=vss}
T {injector, long L limits the kick} 760 50 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p101 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p102 lab=vg}
C {ipin.sym} -400 -110 0 0 {name=p103 lab=sense}
