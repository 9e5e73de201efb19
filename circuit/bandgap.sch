v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mode core, npn ratio 1:30, Q1 in 4 and Q2 in 12 unit instances} 0 -160 0 0 0.3 0.3 {}
T {npn self-heating is off: about 1 uW heats them by a few millikelvin} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1e-6 l=333.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p13 lab=nb}
C {lab_pin.sym} 600 30 0 0 {name=p14 lab=nq2}
T {87k, dVBE / 1 uA at 27 C, 1 um wide: the kit spreads rppd by its width} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2A1 w=1e-6 l=159.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p15 lab=na}
C {lab_pin.sym} 800 30 0 0 {name=p16 lab=ga}
T {R2A = R2A1 + R2A2, 1600 um for flat vh with the 4:120 unit npn (sim), 1 um wide;} 760 50 0 0 0.2 0.2 {}
T {0.27 um short for the second pair of heads} 760 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2A2 w=1e-6 l=1440e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=p205 lab=ga}
C {lab_pin.sym} 1200 30 0 0 {name=p206 lab=vss}
T {amplifier tap at 0.9 VBE: 73 mV more drain room for M5 and M6 when cold} 1160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2B1 w=1e-6 l=159.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=p17 lab=nb}
C {lab_pin.sym} 1000 30 0 0 {name=p18 lab=gb}
T {equal to R2A1} 960 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2B2 w=1e-6 l=1440e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=p207 lab=gb}
C {lab_pin.sym} 1400 30 0 0 {name=p208 lab=vss}
T {equal to R2A2} 1360 50 0 0 0.2 0.2 {}
T {pmos mirror, 2.4 uA each} 0 140 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M13 l=8u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=p35 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=p36 lab=vg}
C {lab_pin.sym} 820 330 0 0 {name=p37 lab=vh}
C {lab_pin.sym} 820 300 0 0 {name=p38 lab=vdd}
T {flat output, 4 fingers of M1 (9.4 uA), 512 um2 against M14} 760 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M14 l=8u w=62.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=p40 lab=vg}
C {lab_pin.sym} 1020 330 0 0 {name=p41 lab=vslope}
C {lab_pin.sym} 1020 300 0 0 {name=p42 lab=vdd}
T {sloped output, flat part, 512 um2 against M13} 960 350 0 0 0.2 0.2 {}
T {slope and bias outputs} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M15 l=8u w=6.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R3A w=2e-6 l=286e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=p59 lab=vh}
C {lab_pin.sym} 800 630 0 0 {name=p60 lab=vl}
T {vh - vl = 0.38 V at 9.4 uA, 2 um wide for matching, low impedance against kickback} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R3B w=2e-6 l=273e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=p61 lab=vl}
C {lab_pin.sym} 1000 630 0 0 {name=p62 lab=vss}
T {vl = 0.37 V, the ramp turns near 0.35 V, 2 um wide} 960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=2e-6 l=381.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=p63 lab=vslope}
C {lab_pin.sym} 1200 630 0 0 {name=p64 lab=vss}
T {vslope = 0.55 V, 2 um wide for matching against R3A} 1160 650 0 0 0.2 0.2 {}
T {nmos-input amplifier} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M5 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=p65 lab=nd5}
C {lab_pin.sym} -20 900 0 0 {name=p66 lab=gb}
C {lab_pin.sym} 20 930 0 0 {name=p67 lab=ntail}
C {lab_pin.sym} 20 900 0 0 {name=p68 lab=vss}
T {64 um2 for low offset, two fingers, gates at the R2 taps} -40 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M6 l=4u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=p69 lab=vamp}
C {lab_pin.sym} 180 900 0 0 {name=p70 lab=ga}
C {lab_pin.sym} 220 930 0 0 {name=p71 lab=ntail}
C {lab_pin.sym} 220 900 0 0 {name=p72 lab=vss}
T {same as M5} 160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M8 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=p73 lab=vdd}
C {lab_pin.sym} 380 900 0 0 {name=p74 lab=nd5}
C {lab_pin.sym} 420 930 0 0 {name=p75 lab=nd5}
C {lab_pin.sym} 420 900 0 0 {name=p76 lab=vdd}
T {load, 64 um2, long L for gain and matching} 360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M9 l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=p77 lab=vdd}
C {lab_pin.sym} 580 900 0 0 {name=p78 lab=nd5}
C {lab_pin.sym} 620 930 0 0 {name=p79 lab=vamp}
C {lab_pin.sym} 620 900 0 0 {name=p80 lab=vdd}
T {same as M8} 560 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M7 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=p81 lab=ntail}
C {lab_pin.sym} 780 900 0 0 {name=p82 lab=nbn}
C {lab_pin.sym} 820 930 0 0 {name=p83 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=p84 lab=vss}
T {tail, 2.7 uA, 8 um wide to stay saturated hot with the source at 0.9 VBE less VGS} 760 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=M10 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=p85 lab=nbn}
C {lab_pin.sym} 980 900 0 0 {name=p86 lab=nbn}
C {lab_pin.sym} 1020 930 0 0 {name=p87 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=p88 lab=vss}
T {tail bias diode, as M7} 960 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=p89 lab=vdd}
C {lab_pin.sym} 1200 930 0 0 {name=p90 lab=vamp}
T {0.6 pF dominant pole, to vdd for supply steps} 1160 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=C2 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=p201 lab=vh}
C {lab_pin.sym} 1400 930 0 0 {name=p202 lab=vss}
T {9.6 pF, holds vh against the kickback of trigen's 32 um2 input pair} 1360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C3 model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=p203 lab=vl}
C {lab_pin.sym} 1600 930 0 0 {name=p204 lab=vss}
T {9.6 pF, holds vl against the kickback of trigen's 32 um2 input pair} 1560 950 0 0 0.2 0.2 {}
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
T {npn unit rows typed out by circuit/generators/bandgap_units.py, the rest hand-written} 1960 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 2000 -500 0 0 {name=Q1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -530 0 0 {name=p4001 lab=na}
C {lab_pin.sym} 1980 -500 0 0 {name=p4002 lab=na}
C {lab_pin.sym} 2020 -470 0 0 {name=p4003 lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=p4004 lab=vss}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 1960 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -500 0 0 {name=Q1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -530 0 0 {name=p4005 lab=na}
C {lab_pin.sym} 2180 -500 0 0 {name=p4006 lab=na}
C {lab_pin.sym} 2220 -470 0 0 {name=p4007 lab=vss}
C {lab_pin.sym} 2220 -500 0 0 {name=p4008 lab=vss}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 2160 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -500 0 0 {name=Q1C model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -530 0 0 {name=p4009 lab=na}
C {lab_pin.sym} 2380 -500 0 0 {name=p4010 lab=na}
C {lab_pin.sym} 2420 -470 0 0 {name=p4011 lab=vss}
C {lab_pin.sym} 2420 -500 0 0 {name=p4012 lab=vss}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 2360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -500 0 0 {name=Q1D model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -530 0 0 {name=p4013 lab=na}
C {lab_pin.sym} 2580 -500 0 0 {name=p4014 lab=na}
C {lab_pin.sym} 2620 -470 0 0 {name=p4015 lab=vss}
C {lab_pin.sym} 2620 -500 0 0 {name=p4016 lab=vss}
T {unit of Q1, 4 instances: the kit spreads each instance by 10% whatever its Nx} 2560 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -800 0 0 {name=Q2A model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 2020 -830 0 0 {name=p4017 lab=nq2}
C {lab_pin.sym} 1980 -800 0 0 {name=p4018 lab=nq2}
C {lab_pin.sym} 2020 -770 0 0 {name=p4019 lab=vss}
C {lab_pin.sym} 2020 -800 0 0 {name=p4020 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 1960 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -800 0 0 {name=Q2B model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 2220 -830 0 0 {name=p4021 lab=nq2}
C {lab_pin.sym} 2180 -800 0 0 {name=p4022 lab=nq2}
C {lab_pin.sym} 2220 -770 0 0 {name=p4023 lab=vss}
C {lab_pin.sym} 2220 -800 0 0 {name=p4024 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 2160 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -800 0 0 {name=Q2C model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 2420 -830 0 0 {name=p4025 lab=nq2}
C {lab_pin.sym} 2380 -800 0 0 {name=p4026 lab=nq2}
C {lab_pin.sym} 2420 -770 0 0 {name=p4027 lab=vss}
C {lab_pin.sym} 2420 -800 0 0 {name=p4028 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 2360 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -800 0 0 {name=Q2D model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 2620 -830 0 0 {name=p4029 lab=nq2}
C {lab_pin.sym} 2580 -800 0 0 {name=p4030 lab=nq2}
C {lab_pin.sym} 2620 -770 0 0 {name=p4031 lab=vss}
C {lab_pin.sym} 2620 -800 0 0 {name=p4032 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 2560 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 -800 0 0 {name=Q2E model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 2820 -830 0 0 {name=p4033 lab=nq2}
C {lab_pin.sym} 2780 -800 0 0 {name=p4034 lab=nq2}
C {lab_pin.sym} 2820 -770 0 0 {name=p4035 lab=vss}
C {lab_pin.sym} 2820 -800 0 0 {name=p4036 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 2760 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 -800 0 0 {name=Q2F model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3020 -830 0 0 {name=p4037 lab=nq2}
C {lab_pin.sym} 2980 -800 0 0 {name=p4038 lab=nq2}
C {lab_pin.sym} 3020 -770 0 0 {name=p4039 lab=vss}
C {lab_pin.sym} 3020 -800 0 0 {name=p4040 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 2960 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 -800 0 0 {name=Q2G model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3220 -830 0 0 {name=p4041 lab=nq2}
C {lab_pin.sym} 3180 -800 0 0 {name=p4042 lab=nq2}
C {lab_pin.sym} 3220 -770 0 0 {name=p4043 lab=vss}
C {lab_pin.sym} 3220 -800 0 0 {name=p4044 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 3160 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 -800 0 0 {name=Q2H model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3420 -830 0 0 {name=p4045 lab=nq2}
C {lab_pin.sym} 3380 -800 0 0 {name=p4046 lab=nq2}
C {lab_pin.sym} 3420 -770 0 0 {name=p4047 lab=vss}
C {lab_pin.sym} 3420 -800 0 0 {name=p4048 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 3360 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3600 -800 0 0 {name=Q2I model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3620 -830 0 0 {name=p4049 lab=nq2}
C {lab_pin.sym} 3580 -800 0 0 {name=p4050 lab=nq2}
C {lab_pin.sym} 3620 -770 0 0 {name=p4051 lab=vss}
C {lab_pin.sym} 3620 -800 0 0 {name=p4052 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 3560 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3800 -800 0 0 {name=Q2J model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 3820 -830 0 0 {name=p4053 lab=nq2}
C {lab_pin.sym} 3780 -800 0 0 {name=p4054 lab=nq2}
C {lab_pin.sym} 3820 -770 0 0 {name=p4055 lab=vss}
C {lab_pin.sym} 3820 -800 0 0 {name=p4056 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 3760 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4000 -800 0 0 {name=Q2K model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 4020 -830 0 0 {name=p4057 lab=nq2}
C {lab_pin.sym} 3980 -800 0 0 {name=p4058 lab=nq2}
C {lab_pin.sym} 4020 -770 0 0 {name=p4059 lab=vss}
C {lab_pin.sym} 4020 -800 0 0 {name=p4060 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 3960 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 -800 0 0 {name=Q2L model="npn13G2 selft=0" spiceprefix=X Nx=10}
C {lab_pin.sym} 4220 -830 0 0 {name=p4061 lab=nq2}
C {lab_pin.sym} 4180 -800 0 0 {name=p4062 lab=nq2}
C {lab_pin.sym} 4220 -770 0 0 {name=p4063 lab=vss}
C {lab_pin.sym} 4220 -800 0 0 {name=p4064 lab=vss}
T {unit of Q2, 12 instances of 10 emitters: 1:30 with Q1 widens dVbe} 4160 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -1100 0 0 {name=Q3A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -1130 0 0 {name=p4065 lab=sense}
C {lab_pin.sym} 1980 -1100 0 0 {name=p4066 lab=na}
C {lab_pin.sym} 2020 -1070 0 0 {name=p4067 lab=vss}
C {lab_pin.sym} 2020 -1100 0 0 {name=p4068 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 1960 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -1100 0 0 {name=Q3B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -1130 0 0 {name=p4069 lab=sense}
C {lab_pin.sym} 2180 -1100 0 0 {name=p4070 lab=na}
C {lab_pin.sym} 2220 -1070 0 0 {name=p4071 lab=vss}
C {lab_pin.sym} 2220 -1100 0 0 {name=p4072 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 2160 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -1100 0 0 {name=Q3C model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -1130 0 0 {name=p4073 lab=sense}
C {lab_pin.sym} 2380 -1100 0 0 {name=p4074 lab=na}
C {lab_pin.sym} 2420 -1070 0 0 {name=p4075 lab=vss}
C {lab_pin.sym} 2420 -1100 0 0 {name=p4076 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 2360 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -1100 0 0 {name=Q3D model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -1130 0 0 {name=p4077 lab=sense}
C {lab_pin.sym} 2580 -1100 0 0 {name=p4078 lab=na}
C {lab_pin.sym} 2620 -1070 0 0 {name=p4079 lab=vss}
C {lab_pin.sym} 2620 -1100 0 0 {name=p4080 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 2560 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 -1100 0 0 {name=Q3E model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -1130 0 0 {name=p4081 lab=sense}
C {lab_pin.sym} 2780 -1100 0 0 {name=p4082 lab=na}
C {lab_pin.sym} 2820 -1070 0 0 {name=p4083 lab=vss}
C {lab_pin.sym} 2820 -1100 0 0 {name=p4084 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 2760 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 -1100 0 0 {name=Q3F model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 3020 -1130 0 0 {name=p4085 lab=sense}
C {lab_pin.sym} 2980 -1100 0 0 {name=p4086 lab=na}
C {lab_pin.sym} 3020 -1070 0 0 {name=p4087 lab=vss}
C {lab_pin.sym} 3020 -1100 0 0 {name=p4088 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 2960 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 -1100 0 0 {name=Q3G model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -1130 0 0 {name=p4089 lab=sense}
C {lab_pin.sym} 3180 -1100 0 0 {name=p4090 lab=na}
C {lab_pin.sym} 3220 -1070 0 0 {name=p4091 lab=vss}
C {lab_pin.sym} 3220 -1100 0 0 {name=p4092 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 3160 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 -1100 0 0 {name=Q3H model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 3420 -1130 0 0 {name=p4093 lab=sense}
C {lab_pin.sym} 3380 -1100 0 0 {name=p4094 lab=na}
C {lab_pin.sym} 3420 -1070 0 0 {name=p4095 lab=vss}
C {lab_pin.sym} 3420 -1100 0 0 {name=p4096 lab=vss}
T {unit of Q3, 8 instances: its spread moves the PTAT share} 3360 -1050 0 0 0.2 0.2 {}
