v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mode core, npn ratio 1:30, Q1 in 4 and Q2 in 12 unit instances} -200 -860 0 0 0.3 0.3 {}
T {npn self-heating is off: about 1 uW heats them by a few millikelvin} -200 -820 0 0 0.2 0.2 {}
T {pmos mirror, 2.4 uA each, every mirror pmos 8 um long} -40 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L for matching,
0.3 V headroom cold} -30 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -500 0 0 {name=M2 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M1} 130 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -500 0 0 {name=M11 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {amplifier
bias leg} 290 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -500 0 0 {name=M13 l=8u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {flat output, 4 fingers
of M1 (9.4 uA), 512 um2
against M14} 770 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -500 0 0 {name=M14 l=8u w=62.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sloped output, flat
part, 512 um2
against M13} 1050 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -500 0 1 {name=M15 l=8u w=6.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {ptat share of vslope,
sets its slope,
long as M14} 1210 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -500 0 0 {name=M12 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode for the
Q3 current} 1330 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M16 l=8u w=6.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA bias out} 1570 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -500 0 0 {name=M17 l=8u w=6.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA bias out} 1730 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -500 0 0 {name=M18 l=8u w=6.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 uA bias out} 1890 -670 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 -440 0 0 {name=l1 lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -500 0 1 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {load, 64 um2, long L
for gain and matching} 460 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=M9 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same as M8} 630 -670 0 0 0.2 0.2 {}
C {lab_wire.sym} 500 -380 0 0 {name=l2 lab=nd5}
C {sg13g2_pr/cap_cmim.sym} 740 -520 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pF dominant pole,
to vdd for supply steps} 710 -670 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 -400 0 1 {name=l3 lab=vamp}
C {lab_pin.sym} 1380 -400 0 1 {name=l4 lab=sense}
C {lab_pin.sym} 1620 -400 0 1 {name=l5 lab=ibvtoi}
C {lab_pin.sym} 1780 -400 0 1 {name=l6 lab=ibtri}
C {lab_pin.sym} 1940 -400 0 1 {name=l7 lab=ibpwm}
C {lab_wire.sym} 20 -360 0 0 {name=l8 lab=na}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=R2A1 w=1e-6 l=159.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {R2A = R2A1 + R2A2, 1600 um for flat vh
with the 4:120 unit npn (sim), 1 um wide;
0.27 um short for the second pair of heads} -220 -330 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -240 0 0 {name=l9 lab=ga}
C {sg13g2_pr/rppd.sym} 20 -100 0 0 {name=R2A2 w=1e-6 l=1440e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {amplifier tap at 0.9 VBE:
73 mV more drain room
for M5 and M6 when cold} -180 -120 0 0 0.2 0.2 {}
C {lab_wire.sym} 180 -360 0 0 {name=l10 lab=nb}
C {sg13g2_pr/rppd.sym} 180 -300 0 0 {name=R2B1 w=1e-6 l=159.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal to
R2A1} 110 -290 0 0 0.2 0.2 {}
C {lab_wire.sym} 180 -250 0 0 {name=l11 lab=gb}
C {sg13g2_pr/rppd.sym} 180 -100 0 0 {name=R2B2 w=1e-6 l=1440e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {equal to
R2A2} 110 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -300 0 0 {name=R1 w=1e-6 l=333.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {87k, dVBE / 1 uA at 27 C,
1 um wide: the kit
spreads rppd by its width} 270 -400 0 0 0.2 0.2 {}
C {lab_wire.sym} 260 140 0 0 {name=l12 lab=nq2}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -300 0 0 {name=M5 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {64 um2 for low offset,
two fingers, gates
at the R2 taps} 400 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=M6 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M5} 670 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -300 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 680 -300 0 1 {name=l14 lab=vss}
C {lab_wire.sym} 620 -230 0 0 {name=l15 lab=ntail}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -130 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch, in the drain
so its drop leaves the tail
current alone, stacked
on M7 to share its leak} 610 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -130 0 0 {name=l16 lab=en}
C {lab_wire.sym} 580 -50 0 0 {name=l17 lab=ntail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 30 0 0 {name=M7 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 2.7 uA, 8 um wide
to stay saturated hot
with the source at
0.9 VBE less VGS} 610 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -100 0 0 {name=M10 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail bias
diode, as M7} 300 -40 0 0 0.2 0.2 {}
C {lab_wire.sym} 340 -420 0 0 {name=l18 lab=nbn}
C {sg13g2_pr/rppd.sym} 820 -300 0 0 {name=R3A w=2e-6 l=286e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vh - vl = 0.38 V at 9.4 uA,
2 um wide for matching,
low impedance
against kickback} 670 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 -130 0 0 {name=R3B w=2e-6 l=273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vl = 0.37 V, the
ramp turns near
0.35 V, 2 um wide} 690 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -400 0 1 {name=l19 lab=vh}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C2 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
T {9.6 pF, holds vh against
the kickback of trigen's
32 um2 input pair} 910 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -220 0 1 {name=l20 lab=vl}
C {sg13g2_pr/cap_cmim.sym} 1000 -130 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
T {9.6 pF, holds vl
against the same} 1010 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 -130 0 0 {name=R4 w=2e-6 l=381.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {vslope = 0.55 V,
2 um wide for
matching against R3A} 1120 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 -300 0 1 {name=l21 lab=vslope}
T {npn unit rows typed out by circuit/generators/bandgap_units.py} -20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 250 0 0 {name=Q2A model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} -10 350 0 0 0.1 0.1 {}
N -20 200 -20 250 {lab=nq2}
N 20 200 20 220 {lab=nq2}
N 20 280 20 320 {lab=vss}
N 20 250 40 250 {lab=vss}
N 40 250 40 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 250 0 0 {name=Q2B model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 110 335 0 0 0.1 0.1 {}
N 100 200 100 250 {lab=nq2}
N 140 200 140 220 {lab=nq2}
N 140 280 140 320 {lab=vss}
N 140 250 160 250 {lab=vss}
N 160 250 160 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 250 0 0 {name=Q2C model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 230 350 0 0 0.1 0.1 {}
N 220 200 220 250 {lab=nq2}
N 260 200 260 220 {lab=nq2}
N 260 280 260 320 {lab=vss}
N 260 250 280 250 {lab=vss}
N 280 250 280 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 250 0 0 {name=Q2D model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 350 335 0 0 0.1 0.1 {}
N 340 200 340 250 {lab=nq2}
N 380 200 380 220 {lab=nq2}
N 380 280 380 320 {lab=vss}
N 380 250 400 250 {lab=vss}
N 400 250 400 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 250 0 0 {name=Q2E model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 470 350 0 0 0.1 0.1 {}
N 460 200 460 250 {lab=nq2}
N 500 200 500 220 {lab=nq2}
N 500 280 500 320 {lab=vss}
N 500 250 520 250 {lab=vss}
N 520 250 520 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 250 0 0 {name=Q2F model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 590 335 0 0 0.1 0.1 {}
N 580 200 580 250 {lab=nq2}
N 620 200 620 220 {lab=nq2}
N 620 280 620 320 {lab=vss}
N 620 250 640 250 {lab=vss}
N 640 250 640 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 250 0 0 {name=Q2G model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 710 350 0 0 0.1 0.1 {}
N 700 200 700 250 {lab=nq2}
N 740 200 740 220 {lab=nq2}
N 740 280 740 320 {lab=vss}
N 740 250 760 250 {lab=vss}
N 760 250 760 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 250 0 0 {name=Q2H model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 830 335 0 0 0.1 0.1 {}
N 820 200 820 250 {lab=nq2}
N 860 200 860 220 {lab=nq2}
N 860 280 860 320 {lab=vss}
N 860 250 880 250 {lab=vss}
N 880 250 880 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 250 0 0 {name=Q2I model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 950 350 0 0 0.1 0.1 {}
N 940 200 940 250 {lab=nq2}
N 980 200 980 220 {lab=nq2}
N 980 280 980 320 {lab=vss}
N 980 250 1000 250 {lab=vss}
N 1000 250 1000 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 250 0 0 {name=Q2J model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 1070 335 0 0 0.1 0.1 {}
N 1060 200 1060 250 {lab=nq2}
N 1100 200 1100 220 {lab=nq2}
N 1100 280 1100 320 {lab=vss}
N 1100 250 1120 250 {lab=vss}
N 1120 250 1120 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 250 0 0 {name=Q2K model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 1190 350 0 0 0.1 0.1 {}
N 1180 200 1180 250 {lab=nq2}
N 1220 200 1220 220 {lab=nq2}
N 1220 280 1220 320 {lab=vss}
N 1220 250 1240 250 {lab=vss}
N 1240 250 1240 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 250 0 0 {name=Q2L model="npn13G2 selft=0" spiceprefix=X Nx=10}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 1310 335 0 0 0.1 0.1 {}
N 1300 200 1300 250 {lab=nq2}
N 1340 200 1340 220 {lab=nq2}
N 1340 280 1340 320 {lab=vss}
N 1340 250 1360 250 {lab=vss}
N 1360 250 1360 320 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} -10 600 0 0 0.1 0.1 {}
N -20 450 -20 500 {lab=na}
N 20 450 20 470 {lab=na}
N 20 530 20 570 {lab=vss}
N 20 500 40 500 {lab=vss}
N 40 500 40 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 120 500 0 0 {name=Q1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 110 585 0 0 0.1 0.1 {}
N 100 450 100 500 {lab=na}
N 140 450 140 470 {lab=na}
N 140 530 140 570 {lab=vss}
N 140 500 160 500 {lab=vss}
N 160 500 160 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 500 0 0 {name=Q1C model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 230 600 0 0 0.1 0.1 {}
N 220 450 220 500 {lab=na}
N 260 450 260 470 {lab=na}
N 260 530 260 570 {lab=vss}
N 260 500 280 500 {lab=vss}
N 280 500 280 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 360 500 0 0 {name=Q1D model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 350 585 0 0 0.1 0.1 {}
N 340 450 340 500 {lab=na}
N 380 450 380 470 {lab=na}
N 380 530 380 570 {lab=vss}
N 380 500 400 500 {lab=vss}
N 400 500 400 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 500 0 0 {name=Q3A model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 470 600 0 0 0.1 0.1 {}
N 460 450 460 500 {lab=na}
N 500 420 500 470 {lab=sense}
N 500 530 500 570 {lab=vss}
N 500 500 520 500 {lab=vss}
N 520 500 520 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Q3B model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 590 585 0 0 0.1 0.1 {}
N 580 450 580 500 {lab=na}
N 620 420 620 470 {lab=sense}
N 620 530 620 570 {lab=vss}
N 620 500 640 500 {lab=vss}
N 640 500 640 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 500 0 0 {name=Q3C model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 710 600 0 0 0.1 0.1 {}
N 700 450 700 500 {lab=na}
N 740 420 740 470 {lab=sense}
N 740 530 740 570 {lab=vss}
N 740 500 760 500 {lab=vss}
N 760 500 760 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 840 500 0 0 {name=Q3D model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 830 585 0 0 0.1 0.1 {}
N 820 450 820 500 {lab=na}
N 860 420 860 470 {lab=sense}
N 860 530 860 570 {lab=vss}
N 860 500 880 500 {lab=vss}
N 880 500 880 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 500 0 0 {name=Q3E model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 950 600 0 0 0.1 0.1 {}
N 940 450 940 500 {lab=na}
N 980 420 980 470 {lab=sense}
N 980 530 980 570 {lab=vss}
N 980 500 1000 500 {lab=vss}
N 1000 500 1000 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1080 500 0 0 {name=Q3F model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 1070 585 0 0 0.1 0.1 {}
N 1060 450 1060 500 {lab=na}
N 1100 420 1100 470 {lab=sense}
N 1100 530 1100 570 {lab=vss}
N 1100 500 1120 500 {lab=vss}
N 1120 500 1120 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 500 0 0 {name=Q3G model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 1190 600 0 0 0.1 0.1 {}
N 1180 450 1180 500 {lab=na}
N 1220 420 1220 470 {lab=sense}
N 1220 530 1220 570 {lab=vss}
N 1220 500 1240 500 {lab=vss}
N 1240 500 1240 570 {lab=vss}
C {sg13g2_pr/npn13G2.sym} 1320 500 0 0 {name=Q3H model="npn13G2 selft=0" spiceprefix=X Nx=1}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 1310 585 0 0 0.1 0.1 {}
N 1300 450 1300 500 {lab=na}
N 1340 420 1340 470 {lab=sense}
N 1340 530 1340 570 {lab=vss}
N 1340 500 1360 500 {lab=vss}
N 1360 500 1360 570 {lab=vss}
N -20 200 20 200 {lab=nq2}
N 20 200 100 200 {lab=nq2}
N 100 200 140 200 {lab=nq2}
N 140 200 220 200 {lab=nq2}
N 220 200 260 200 {lab=nq2}
N 260 200 340 200 {lab=nq2}
N 340 200 380 200 {lab=nq2}
N 380 200 460 200 {lab=nq2}
N 460 200 500 200 {lab=nq2}
N 500 200 580 200 {lab=nq2}
N 580 200 620 200 {lab=nq2}
N 620 200 700 200 {lab=nq2}
N 700 200 740 200 {lab=nq2}
N 740 200 820 200 {lab=nq2}
N 820 200 860 200 {lab=nq2}
N 860 200 940 200 {lab=nq2}
N 940 200 980 200 {lab=nq2}
N 980 200 1060 200 {lab=nq2}
N 1060 200 1100 200 {lab=nq2}
N 1100 200 1180 200 {lab=nq2}
N 1180 200 1220 200 {lab=nq2}
N 1220 200 1300 200 {lab=nq2}
N 1300 200 1340 200 {lab=nq2}
N 20 320 40 320 {lab=vss}
N 40 320 140 320 {lab=vss}
N 140 320 160 320 {lab=vss}
N 160 320 260 320 {lab=vss}
N 260 320 280 320 {lab=vss}
N 280 320 380 320 {lab=vss}
N 380 320 400 320 {lab=vss}
N 400 320 500 320 {lab=vss}
N 500 320 520 320 {lab=vss}
N 520 320 620 320 {lab=vss}
N 620 320 640 320 {lab=vss}
N 640 320 740 320 {lab=vss}
N 740 320 760 320 {lab=vss}
N 760 320 860 320 {lab=vss}
N 860 320 880 320 {lab=vss}
N 880 320 980 320 {lab=vss}
N 980 320 1000 320 {lab=vss}
N 1000 320 1100 320 {lab=vss}
N 1100 320 1120 320 {lab=vss}
N 1120 320 1220 320 {lab=vss}
N 1220 320 1240 320 {lab=vss}
N 1240 320 1340 320 {lab=vss}
N 1340 320 1360 320 {lab=vss}
N 1360 320 1500 320 {lab=vss}
N -20 450 20 450 {lab=na}
N 20 450 100 450 {lab=na}
N 100 450 140 450 {lab=na}
N 140 450 220 450 {lab=na}
N 220 450 260 450 {lab=na}
N 260 450 340 450 {lab=na}
N 340 450 380 450 {lab=na}
N 380 450 460 450 {lab=na}
N 460 450 580 450 {lab=na}
N 580 450 700 450 {lab=na}
N 700 450 820 450 {lab=na}
N 820 450 940 450 {lab=na}
N 940 450 1060 450 {lab=na}
N 1060 450 1180 450 {lab=na}
N 1180 450 1300 450 {lab=na}
N 20 570 40 570 {lab=vss}
N 40 570 140 570 {lab=vss}
N 140 570 160 570 {lab=vss}
N 160 570 260 570 {lab=vss}
N 260 570 280 570 {lab=vss}
N 280 570 380 570 {lab=vss}
N 380 570 400 570 {lab=vss}
N 400 570 500 570 {lab=vss}
N 500 570 520 570 {lab=vss}
N 520 570 620 570 {lab=vss}
N 620 570 640 570 {lab=vss}
N 640 570 740 570 {lab=vss}
N 740 570 760 570 {lab=vss}
N 760 570 860 570 {lab=vss}
N 860 570 880 570 {lab=vss}
N 880 570 980 570 {lab=vss}
N 980 570 1000 570 {lab=vss}
N 1000 570 1100 570 {lab=vss}
N 1100 570 1120 570 {lab=vss}
N 1120 570 1220 570 {lab=vss}
N 1220 570 1240 570 {lab=vss}
N 1240 570 1340 570 {lab=vss}
N 1340 570 1360 570 {lab=vss}
N 1360 570 1500 570 {lab=vss}
N 500 420 620 420 {lab=sense}
N 620 420 740 420 {lab=sense}
N 740 420 860 420 {lab=sense}
N 860 420 980 420 {lab=sense}
N 980 420 1100 420 {lab=sense}
N 1100 420 1220 420 {lab=sense}
N 1220 420 1340 420 {lab=sense}
N 1500 320 1500 570 {lab=vss}
C {lab_pin.sym} 1340 420 0 1 {name=l22 lab=sense}
C {lab_pin.sym} -240 -600 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} -240 700 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -500 0 0 {name=M19 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls vg up while off,
narrow, long for leakage
into vg when hot} -240 -670 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 -500 0 0 {name=l25 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -500 0 1 {name=M20 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls sense up
while off, as M19} 1460 -670 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 -500 0 1 {name=l26 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 1 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the tail off,
minimum: a longer
nmos leaks more
when hot} 410 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -100 0 1 {name=l27 lab=enb}
N 20 -600 20 -530 {lab=vdd}
N 20 -500 40 -500 {lab=vdd}
N 40 -600 40 -500 {lab=vdd}
N -20 -500 -20 -440 {lab=vg}
N 180 -600 180 -530 {lab=vdd}
N 180 -500 200 -500 {lab=vdd}
N 200 -600 200 -500 {lab=vdd}
N 140 -500 140 -440 {lab=vg}
N 340 -600 340 -530 {lab=vdd}
N 340 -500 360 -500 {lab=vdd}
N 360 -600 360 -500 {lab=vdd}
N 300 -500 300 -440 {lab=vg}
N 820 -600 820 -530 {lab=vdd}
N 820 -500 840 -500 {lab=vdd}
N 840 -600 840 -500 {lab=vdd}
N 780 -500 780 -440 {lab=vg}
N 1100 -600 1100 -530 {lab=vdd}
N 1100 -500 1120 -500 {lab=vdd}
N 1120 -600 1120 -500 {lab=vdd}
N 1060 -500 1060 -440 {lab=vg}
N 1220 -600 1220 -530 {lab=vdd}
N 1200 -500 1220 -500 {lab=vdd}
N 1200 -600 1200 -500 {lab=vdd}
N 1380 -600 1380 -530 {lab=vdd}
N 1380 -500 1400 -500 {lab=vdd}
N 1400 -600 1400 -500 {lab=vdd}
N 1620 -600 1620 -530 {lab=vdd}
N 1620 -500 1640 -500 {lab=vdd}
N 1640 -600 1640 -500 {lab=vdd}
N 1580 -500 1580 -440 {lab=vg}
N 1780 -600 1780 -530 {lab=vdd}
N 1780 -500 1800 -500 {lab=vdd}
N 1800 -600 1800 -500 {lab=vdd}
N 1740 -500 1740 -440 {lab=vg}
N 1940 -600 1940 -530 {lab=vdd}
N 1940 -500 1960 -500 {lab=vdd}
N 1960 -600 1960 -500 {lab=vdd}
N 1900 -500 1900 -440 {lab=vg}
N -220 -440 -160 -440 {lab=vg}
N -160 -440 -20 -440 {lab=vg}
N -20 -440 140 -440 {lab=vg}
N 140 -440 300 -440 {lab=vg}
N 300 -440 780 -440 {lab=vg}
N 780 -440 1060 -440 {lab=vg}
N 1060 -440 1580 -440 {lab=vg}
N 1580 -440 1740 -440 {lab=vg}
N 1740 -440 1900 -440 {lab=vg}
N 500 -600 500 -530 {lab=vdd}
N 480 -500 500 -500 {lab=vdd}
N 480 -600 480 -500 {lab=vdd}
N 660 -600 660 -530 {lab=vdd}
N 660 -500 680 -500 {lab=vdd}
N 680 -600 680 -500 {lab=vdd}
N 540 -500 620 -500 {lab=nd5}
N 540 -500 540 -470 {lab=nd5}
N 500 -470 540 -470 {lab=nd5}
N 500 -470 500 -380 {lab=nd5}
N 500 -380 500 -330 {lab=nd5}
N 660 -470 660 -400 {lab=vamp}
N 660 -400 660 -330 {lab=vamp}
N 740 -600 740 -550 {lab=vdd}
N 740 -490 740 -400 {lab=vamp}
N 660 -400 740 -400 {lab=vamp}
N 1260 -500 1340 -500 {lab=sense}
N 1340 -500 1340 -470 {lab=sense}
N 1340 -470 1380 -470 {lab=sense}
N 1380 -470 1380 -400 {lab=sense}
N 1100 -470 1220 -470 {lab=vslope}
N 1620 -470 1620 -400 {lab=ibvtoi}
N 1780 -470 1780 -400 {lab=ibtri}
N 1940 -470 1940 -400 {lab=ibpwm}
N 20 -470 20 -400 {lab=na}
N 20 -400 20 -360 {lab=na}
N 20 -360 20 -330 {lab=na}
N 20 -270 20 -240 {lab=ga}
N 20 -240 20 -200 {lab=ga}
N 20 -200 20 -130 {lab=ga}
N 20 -70 20 80 {lab=vss}
N 180 -470 180 -400 {lab=nb}
N 180 -400 180 -360 {lab=nb}
N 180 -360 180 -330 {lab=nb}
N 180 -270 180 -250 {lab=gb}
N 180 -250 180 -220 {lab=gb}
N 180 -220 180 -130 {lab=gb}
N 180 -70 180 80 {lab=vss}
N 180 -400 260 -400 {lab=nb}
N 260 -400 260 -330 {lab=nb}
N 260 -270 260 140 {lab=nq2}
N 260 140 260 200 {lab=nq2}
N -60 -400 20 -400 {lab=na}
N -60 -400 -60 450 {lab=na}
N -60 450 -20 450 {lab=na}
N 500 -300 520 -300 {lab=vss}
N 660 -300 680 -300 {lab=vss}
N 180 -220 440 -220 {lab=gb}
N 440 -300 440 -220 {lab=gb}
N 440 -300 460 -300 {lab=gb}
N 20 -200 600 -200 {lab=ga}
N 600 -300 600 -200 {lab=ga}
N 600 -300 620 -300 {lab=ga}
N 500 -270 500 -230 {lab=ntail}
N 500 -230 580 -230 {lab=ntail}
N 580 -230 620 -230 {lab=ntail}
N 620 -230 660 -230 {lab=ntail}
N 660 -270 660 -230 {lab=ntail}
N 580 -230 580 -160 {lab=ntail}
N 580 -130 600 -130 {lab=vss}
N 600 -130 600 30 {lab=vss}
N 600 30 600 80 {lab=vss}
N 580 -100 580 -50 {lab=ntail2}
N 580 -50 580 0 {lab=ntail2}
N 580 60 580 80 {lab=vss}
N 580 30 600 30 {lab=vss}
N 300 -100 300 30 {lab=nbn}
N 300 30 540 30 {lab=nbn}
N 340 -470 340 -420 {lab=nbn}
N 340 -420 340 -130 {lab=nbn}
N 300 -130 300 -100 {lab=nbn}
N 300 -130 340 -130 {lab=nbn}
N 340 -70 340 80 {lab=vss}
N 340 -100 360 -100 {lab=vss}
N 360 -100 360 80 {lab=vss}
N 820 -470 820 -400 {lab=vh}
N 820 -400 820 -330 {lab=vh}
N 820 -270 820 -220 {lab=vl}
N 820 -220 820 -160 {lab=vl}
N 820 -100 820 80 {lab=vss}
N 820 -400 900 -400 {lab=vh}
N 900 -400 960 -400 {lab=vh}
N 900 -400 900 -330 {lab=vh}
N 900 -270 900 80 {lab=vss}
N 820 -220 1000 -220 {lab=vl}
N 1000 -220 1040 -220 {lab=vl}
N 1000 -220 1000 -160 {lab=vl}
N 1000 -100 1000 80 {lab=vss}
N 1100 -470 1100 -300 {lab=vslope}
N 1100 -300 1100 -160 {lab=vslope}
N 1100 -100 1100 80 {lab=vss}
N 1100 -300 1160 -300 {lab=vslope}
N -240 -600 -160 -600 {lab=vdd}
N -160 -600 -140 -600 {lab=vdd}
N -140 -600 20 -600 {lab=vdd}
N 20 -600 40 -600 {lab=vdd}
N 40 -600 180 -600 {lab=vdd}
N 180 -600 200 -600 {lab=vdd}
N 200 -600 340 -600 {lab=vdd}
N 340 -600 360 -600 {lab=vdd}
N 360 -600 480 -600 {lab=vdd}
N 480 -600 500 -600 {lab=vdd}
N 500 -600 660 -600 {lab=vdd}
N 660 -600 680 -600 {lab=vdd}
N 680 -600 740 -600 {lab=vdd}
N 740 -600 820 -600 {lab=vdd}
N 820 -600 840 -600 {lab=vdd}
N 840 -600 1100 -600 {lab=vdd}
N 1100 -600 1120 -600 {lab=vdd}
N 1120 -600 1200 -600 {lab=vdd}
N 1200 -600 1220 -600 {lab=vdd}
N 1220 -600 1380 -600 {lab=vdd}
N 1380 -600 1400 -600 {lab=vdd}
N 1400 -600 1440 -600 {lab=vdd}
N 1440 -600 1460 -600 {lab=vdd}
N 1460 -600 1620 -600 {lab=vdd}
N 1620 -600 1640 -600 {lab=vdd}
N 1640 -600 1780 -600 {lab=vdd}
N 1780 -600 1800 -600 {lab=vdd}
N 1800 -600 1940 -600 {lab=vdd}
N 1940 -600 1960 -600 {lab=vdd}
N 1960 -600 1980 -600 {lab=vdd}
N -140 80 20 80 {lab=vss}
N 20 80 180 80 {lab=vss}
N 180 80 340 80 {lab=vss}
N 340 80 360 80 {lab=vss}
N 360 80 380 80 {lab=vss}
N 380 80 400 80 {lab=vss}
N 400 80 580 80 {lab=vss}
N 580 80 600 80 {lab=vss}
N 600 80 820 80 {lab=vss}
N 820 80 900 80 {lab=vss}
N 900 80 1000 80 {lab=vss}
N 1000 80 1100 80 {lab=vss}
N 1100 80 1160 80 {lab=vss}
N -140 80 -140 700 {lab=vss}
N -240 700 -140 700 {lab=vss}
N -140 700 1500 700 {lab=vss}
N 1500 570 1500 700 {lab=vss}
N -160 -600 -160 -530 {lab=vdd}
N -160 -500 -140 -500 {lab=vdd}
N -140 -600 -140 -500 {lab=vdd}
N -160 -470 -160 -440 {lab=vg}
N -240 -500 -200 -500 {lab=en}
N 1460 -600 1460 -530 {lab=vdd}
N 1440 -500 1460 -500 {lab=vdd}
N 1440 -600 1440 -500 {lab=vdd}
N 1380 -470 1460 -470 {lab=sense}
N 1500 -500 1540 -500 {lab=en}
N 340 -130 400 -130 {lab=nbn}
N 400 -70 400 80 {lab=vss}
N 380 -100 400 -100 {lab=vss}
N 380 -100 380 80 {lab=vss}
N 440 -100 460 -100 {lab=enb}
C {iopin.sym} -500 -700 0 0 {name=p28 lab=vdd}
C {iopin.sym} -500 -670 0 0 {name=p29 lab=vss}
C {opin.sym} -500 -640 0 0 {name=p30 lab=vamp}
C {ipin.sym} -500 -610 0 0 {name=p31 lab=vg}
C {opin.sym} -500 -580 0 0 {name=p32 lab=vslope}
C {opin.sym} -500 -550 0 0 {name=p33 lab=vh}
C {opin.sym} -500 -520 0 0 {name=p34 lab=vl}
C {opin.sym} -500 -490 0 0 {name=p35 lab=sense}
C {opin.sym} -500 -460 0 0 {name=p36 lab=ibvtoi}
C {opin.sym} -500 -430 0 0 {name=p37 lab=ibtri}
C {opin.sym} -500 -400 0 0 {name=p38 lab=ibpwm}
C {ipin.sym} -500 -370 0 0 {name=p39 lab=en}
C {ipin.sym} -500 -340 0 0 {name=p40 lab=enb}
