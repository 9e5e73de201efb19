v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pulls the mirror gates down until the replica npn conducts} -100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide, beats M2 at a
third of the npn current} -160 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=100u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak pull-down, about
0.2 uA once running} -180 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -40 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable inverter, minimum,
M2 gate follows en, so it
leaks only while running} -400 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 60 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable
inverter,
minimum} -320 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -260 10 0 0 {name=l1 lab=enb}
C {lab_wire.sym} -120 10 0 0 {name=l2 lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 100 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ny low
while off,
minimum} 70 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 100 0 0 {name=l3 lab=enb}
C {lab_wire.sym} 140 0 0 0 {name=l4 lab=ny}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series enable, short
so M3 sets the trip
point, narrow for leakage} 240 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -180 0 0 {name=l5 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -80 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter} 260 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -80 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter} 170 150 0 0 0.2 0.2 {}
C {lab_wire.sym} 400 0 0 0 {name=l7 lab=nk}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds nk low while
powered down, as M4} 310 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 100 0 0 {name=l8 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 0 0 {name=M5 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {injector, long L
limits the kick} 510 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 1 {name=l9 lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -80 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, minimum} 710 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, minimum} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -80 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {buffer, minimum} 850 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {buffer, minimum} 780 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -80 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 840 -80 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=up}
C {lab_pin.sym} -280 -260 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -280 200 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -100 -160 0 0 {name=l15 lab=sense}
N 20 -260 20 -190 {lab=vdd}
N 20 -160 40 -160 {lab=vdd}
N 40 -260 40 -160 {lab=vdd}
N -100 -160 -20 -160 {lab=sense}
N 20 130 20 200 {lab=vss}
N 20 100 40 100 {lab=vss}
N 40 100 40 200 {lab=vss}
N -200 -260 -200 -70 {lab=vdd}
N -200 -40 -180 -40 {lab=vdd}
N -180 -260 -180 -40 {lab=vdd}
N -200 90 -200 200 {lab=vss}
N -200 60 -180 60 {lab=vss}
N -180 60 -180 200 {lab=vss}
N -240 -40 -240 10 {lab=enb}
N -240 10 -240 60 {lab=enb}
N -260 10 -240 10 {lab=enb}
N -200 -10 -200 10 {lab=run}
N -200 10 -200 30 {lab=run}
N -200 10 -120 10 {lab=run}
N -120 10 -60 10 {lab=run}
N -60 10 -60 100 {lab=run}
N -60 100 -20 100 {lab=run}
N 100 0 100 70 {lab=ny}
N 100 130 100 200 {lab=vss}
N 100 100 120 100 {lab=vss}
N 120 100 120 200 {lab=vss}
N 20 -130 20 0 {lab=ny}
N 20 0 20 70 {lab=ny}
N 20 0 100 0 {lab=ny}
N 100 0 140 0 {lab=ny}
N 140 0 180 0 {lab=ny}
N 220 -260 220 -210 {lab=vdd}
N 220 -180 240 -180 {lab=vdd}
N 240 -260 240 -180 {lab=vdd}
N 220 -150 220 -110 {lab=nor}
N 100 -180 180 -180 {lab=enb}
N 220 -80 240 -80 {lab=vdd}
N 220 130 220 200 {lab=vss}
N 220 100 240 100 {lab=vss}
N 240 100 240 200 {lab=vss}
N 180 -80 180 -20 {lab=ny}
N 180 -20 180 0 {lab=ny}
N 180 0 180 100 {lab=ny}
N 220 -50 220 0 {lab=nk}
N 220 0 220 70 {lab=nk}
N 220 0 340 0 {lab=nk}
N 340 0 400 0 {lab=nk}
N 400 0 460 0 {lab=nk}
N 340 0 340 70 {lab=nk}
N 340 130 340 200 {lab=vss}
N 340 100 360 100 {lab=vss}
N 360 100 360 200 {lab=vss}
N 460 0 460 100 {lab=nk}
N 500 130 500 200 {lab=vss}
N 500 100 520 100 {lab=vss}
N 520 100 520 200 {lab=vss}
N 500 0 500 70 {lab=vg}
N 500 0 580 0 {lab=vg}
N 180 -20 640 -20 {lab=ny}
N 680 -260 680 -110 {lab=vdd}
N 680 -80 700 -80 {lab=vdd}
N 680 130 680 200 {lab=vss}
N 680 100 700 100 {lab=vss}
N 700 100 700 200 {lab=vss}
N 820 -260 820 -110 {lab=vdd}
N 820 -80 840 -80 {lab=vdd}
N 820 130 820 200 {lab=vss}
N 820 100 840 100 {lab=vss}
N 840 100 840 200 {lab=vss}
N 640 -80 640 -20 {lab=ny}
N 640 -20 640 100 {lab=ny}
N 680 -50 680 0 {lab=nu}
N 680 0 680 70 {lab=nu}
N 680 0 780 0 {lab=nu}
N 780 -80 780 0 {lab=nu}
N 780 0 780 100 {lab=nu}
N 820 -50 820 0 {lab=up}
N 820 0 820 70 {lab=up}
N 820 0 920 0 {lab=up}
N -280 -260 -200 -260 {lab=vdd}
N -200 -260 -180 -260 {lab=vdd}
N -180 -260 20 -260 {lab=vdd}
N 20 -260 40 -260 {lab=vdd}
N 40 -260 220 -260 {lab=vdd}
N 220 -260 240 -260 {lab=vdd}
N 240 -260 680 -260 {lab=vdd}
N 680 -260 820 -260 {lab=vdd}
N 820 -260 860 -260 {lab=vdd}
N -280 200 -200 200 {lab=vss}
N -200 200 -180 200 {lab=vss}
N -180 200 20 200 {lab=vss}
N 20 200 40 200 {lab=vss}
N 40 200 100 200 {lab=vss}
N 100 200 120 200 {lab=vss}
N 120 200 220 200 {lab=vss}
N 220 200 240 200 {lab=vss}
N 240 200 340 200 {lab=vss}
N 340 200 360 200 {lab=vss}
N 360 200 500 200 {lab=vss}
N 500 200 520 200 {lab=vss}
N 520 200 680 200 {lab=vss}
N 680 200 700 200 {lab=vss}
N 700 200 820 200 {lab=vss}
N 820 200 840 200 {lab=vss}
N 840 200 860 200 {lab=vss}
C {iopin.sym} -480 -300 0 0 {name=p16 lab=vdd}
C {iopin.sym} -480 -270 0 0 {name=p17 lab=vss}
C {iopin.sym} -480 -240 0 0 {name=p18 lab=vg}
C {ipin.sym} -480 -210 0 0 {name=p19 lab=sense}
C {ipin.sym} -480 -180 0 0 {name=p20 lab=enb}
C {opin.sym} -480 -150 0 0 {name=p21 lab=up}
