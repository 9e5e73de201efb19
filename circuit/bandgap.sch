v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mode core, npn ratio 1:8} 0 -160 0 0 0.3 0.3 {}
T {npn self-heating is off: about 1 uW heats them by a few millikelvin} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=p1 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=p2 lab=na}
C {lab_pin.sym} 20 30 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=p4 lab=vss}
T {unit emitter, about 1 uA} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model="npn13G2 selft=0" spiceprefix=X Nx=8}
C {lab_pin.sym} 220 -30 0 0 {name=p5 lab=nq2}
C {lab_pin.sym} 180 0 0 0 {name=p6 lab=nq2}
C {lab_pin.sym} 220 30 0 0 {name=p7 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=p8 lab=vss}
T {8 emitters, dVBE = Vt ln 8} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=p9 lab=sense}
C {lab_pin.sym} 380 0 0 0 {name=p10 lab=na}
C {lab_pin.sym} 420 30 0 0 {name=p11 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=p12 lab=vss}
T {replica of Q1, ptat current and start-up sense} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=103e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p13 lab=nb}
C {lab_pin.sym} 600 30 0 0 {name=p14 lab=nq2}
T {54k, dVBE / 1 uA at 27 C} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2A w=0.5e-6 l=740e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p15 lab=na}
C {lab_pin.sym} 800 30 0 0 {name=p16 lab=vss}
T {386k, R2/R1 set for flat vh (sim)} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2B w=0.5e-6 l=740e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p17 lab=nb}
C {lab_pin.sym} 1000 30 0 0 {name=p18 lab=vss}
T {equal to R2A} 960 50 0 0 0.2 0.2 {}
T {pmos mirror, 2.7 uA each} 0 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M1 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=p19 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=p20 lab=vg}
C {lab_pin.sym} 20 330 0 0 {name=p21 lab=na}
C {lab_pin.sym} 20 300 0 0 {name=p22 lab=vdd}
T {long L for matching, 0.3 V headroom cold, every mirror pmos at 8 um} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M2 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=p24 lab=vg}
C {lab_pin.sym} 220 330 0 0 {name=p25 lab=nb}
C {lab_pin.sym} 220 300 0 0 {name=p26 lab=vdd}
T {same as M1} 160 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M11 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=p27 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=p28 lab=vg}
C {lab_pin.sym} 420 330 0 0 {name=p29 lab=nbn}
C {lab_pin.sym} 420 300 0 0 {name=p30 lab=vdd}
T {amplifier bias leg} 360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M12 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=p31 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=p32 lab=sense}
C {lab_pin.sym} 620 330 0 0 {name=p33 lab=sense}
C {lab_pin.sym} 620 300 0 0 {name=p34 lab=vdd}
T {diode for the Q3 current} 560 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M13 l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=p36 lab=vg}
C {lab_pin.sym} 820 330 0 0 {name=p37 lab=vh}
C {lab_pin.sym} 820 300 0 0 {name=p38 lab=vdd}
T {flat output, w/l of M1, 128 um2 against M14} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M14 l=8u w=16.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=p40 lab=vg}
C {lab_pin.sym} 1020 330 0 0 {name=p41 lab=vslope}
C {lab_pin.sym} 1020 300 0 0 {name=p42 lab=vdd}
T {sloped output, flat part, 128 um2 against M13} 960 350 0 0 0.2 0.2 {}
T {slope and bias outputs} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=8u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=p44 lab=sense}
C {lab_pin.sym} 20 630 0 0 {name=p45 lab=vslope}
C {lab_pin.sym} 20 600 0 0 {name=p46 lab=vdd}
T {ptat share of vslope, sets its slope, long as M14} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M16 l=8u w=6.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=p48 lab=vg}
C {lab_pin.sym} 220 630 0 0 {name=p49 lab=ibvtoi}
C {lab_pin.sym} 220 600 0 0 {name=p50 lab=vdd}
T {1 uA bias out} 160 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M17 l=8u w=6.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=p51 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=p52 lab=vg}
C {lab_pin.sym} 420 630 0 0 {name=p53 lab=ibtri}
C {lab_pin.sym} 420 600 0 0 {name=p54 lab=vdd}
T {1 uA bias out} 360 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M18 l=8u w=6.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=p55 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=p56 lab=vg}
C {lab_pin.sym} 620 630 0 0 {name=p57 lab=ibpwm}
C {lab_pin.sym} 620 600 0 0 {name=p58 lab=vdd}
T {1 uA bias out} 560 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R3A w=1e-6 l=562e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=p59 lab=vh}
C {lab_pin.sym} 800 630 0 0 {name=p60 lab=vl}
T {vh - vl = 0.40 V} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R3B w=1e-6 l=492e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=p61 lab=vl}
C {lab_pin.sym} 1000 630 0 0 {name=p62 lab=vss}
T {vl = 0.35 V} 960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=1e-6 l=714e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p63 lab=vslope}
C {lab_pin.sym} 1200 630 0 0 {name=p64 lab=vss}
T {vslope = 0.55 V} 1160 650 0 0 0.2 0.2 {}
T {nmos-input amplifier} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M5 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=p65 lab=nd5}
C {lab_pin.sym} -20 900 0 0 {name=p66 lab=nb}
C {lab_pin.sym} 20 930 0 0 {name=p67 lab=ntail}
C {lab_pin.sym} 20 900 0 0 {name=p68 lab=vss}
T {16 um2 for low offset} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M6 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=p69 lab=vamp}
C {lab_pin.sym} 180 900 0 0 {name=p70 lab=na}
C {lab_pin.sym} 220 930 0 0 {name=p71 lab=ntail}
C {lab_pin.sym} 220 900 0 0 {name=p72 lab=vss}
T {same as M5} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M8 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=p73 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=p74 lab=nd5}
C {lab_pin.sym} 420 930 0 0 {name=p75 lab=nd5}
C {lab_pin.sym} 420 900 0 0 {name=p76 lab=vdd}
T {load, long L for gain and matching} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p77 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=p78 lab=nd5}
C {lab_pin.sym} 620 930 0 0 {name=p79 lab=vamp}
C {lab_pin.sym} 620 900 0 0 {name=p80 lab=vdd}
T {same as M8} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=p81 lab=ntail}
C {lab_pin.sym} 780 900 0 0 {name=p82 lab=nbn}
C {lab_pin.sym} 820 930 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=p84 lab=vss}
T {tail, 2.7 uA} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M10 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=p85 lab=nbn}
C {lab_pin.sym} 980 900 0 0 {name=p86 lab=nbn}
C {lab_pin.sym} 1020 930 0 0 {name=p87 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=p88 lab=vss}
T {tail bias diode} 960 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=p89 lab=vdd}
C {lab_pin.sym} 1200 930 0 0 {name=p90 lab=vamp}
T {0.6 pF dominant pole, to vdd for supply steps} 1160 950 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p100 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p101 lab=vss}
C {opin.sym} -400 -140 0 0 {name=p102 lab=vamp}
C {ipin.sym} -400 -110 0 0 {name=p103 lab=vg}
C {opin.sym} -400 -80 0 0 {name=p104 lab=vslope}
C {opin.sym} -400 -50 0 0 {name=p105 lab=vh}
C {opin.sym} -400 -20 0 0 {name=p106 lab=vl}
C {opin.sym} -400 10 0 0 {name=p107 lab=sense}
C {opin.sym} -400 40 0 0 {name=p108 lab=ibvtoi}
C {opin.sym} -400 70 0 0 {name=p109 lab=ibtri}
C {opin.sym} -400 100 0 0 {name=p110 lab=ibpwm}
