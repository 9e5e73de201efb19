v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {current-mode core, npn ratio 1:8, each side in separate unit instances} 0 -160 0 0 0.3 0.3 {}
T {npn self-heating is off: about 1 uW heats them by a few millikelvin} 0 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=103e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=p13 lab=nb}
C {lab_pin.sym} 600 30 0 0 {name=p14 lab=nq2}
T {54k, dVBE / 1 uA at 27 C} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R2A w=0.5e-6 l=800e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=p15 lab=na}
C {lab_pin.sym} 800 30 0 0 {name=p16 lab=vss}
T {417k, R2/R1 set for flat vh with the 1:8 unit npn (sim)} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R2B w=0.5e-6 l=800e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R3A w=1e-6 l=572e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=p59 lab=vh}
C {lab_pin.sym} 800 630 0 0 {name=p60 lab=vl}
T {vh - vl = 0.38 V, the ramp overshoots both by about 20 mV in all} 760 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=R3B w=1e-6 l=546e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 0 {name=p61 lab=vl}
C {lab_pin.sym} 1000 630 0 0 {name=p62 lab=vss}
T {vl = 0.36 V, the ramp turns near 0.35 V} 960 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=1e-6 l=763e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/cap_cmim.sym} 1400 900 0 0 {name=C2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 870 0 0 {name=p201 lab=vh}
C {lab_pin.sym} 1400 930 0 0 {name=p202 lab=vss}
T {2.4 pF, holds vh against comparator kickback} 1360 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C3 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=p203 lab=vl}
C {lab_pin.sym} 1600 930 0 0 {name=p204 lab=vss}
T {2.4 pF, holds vl against comparator kickback} 1560 950 0 0 0.2 0.2 {}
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
C {sg13g2_pr/npn13G2.sym} 2000 -500 0 0 {name=Q1A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -530 0 0 {name=p3001 lab=na}
C {lab_pin.sym} 1980 -500 0 0 {name=p3002 lab=na}
C {lab_pin.sym} 2020 -470 0 0 {name=p3003 lab=vss}
C {lab_pin.sym} 2020 -500 0 0 {name=p3004 lab=vss}
T {unit of Q1, separate instances average the emitter spread} 1960 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -500 0 0 {name=Q1B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -530 0 0 {name=p3011 lab=na}
C {lab_pin.sym} 2180 -500 0 0 {name=p3012 lab=na}
C {lab_pin.sym} 2220 -470 0 0 {name=p3013 lab=vss}
C {lab_pin.sym} 2220 -500 0 0 {name=p3014 lab=vss}
T {unit of Q1, separate instances average the emitter spread} 2160 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -500 0 0 {name=Q1C model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -530 0 0 {name=p3021 lab=na}
C {lab_pin.sym} 2380 -500 0 0 {name=p3022 lab=na}
C {lab_pin.sym} 2420 -470 0 0 {name=p3023 lab=vss}
C {lab_pin.sym} 2420 -500 0 0 {name=p3024 lab=vss}
T {unit of Q1, separate instances average the emitter spread} 2360 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -500 0 0 {name=Q1D model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -530 0 0 {name=p3031 lab=na}
C {lab_pin.sym} 2580 -500 0 0 {name=p3032 lab=na}
C {lab_pin.sym} 2620 -470 0 0 {name=p3033 lab=vss}
C {lab_pin.sym} 2620 -500 0 0 {name=p3034 lab=vss}
T {unit of Q1, separate instances average the emitter spread} 2560 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -800 0 0 {name=Q2A model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 2020 -830 0 0 {name=p3041 lab=nq2}
C {lab_pin.sym} 1980 -800 0 0 {name=p3042 lab=nq2}
C {lab_pin.sym} 2020 -770 0 0 {name=p3043 lab=vss}
C {lab_pin.sym} 2020 -800 0 0 {name=p3044 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 1960 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -800 0 0 {name=Q2B model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 2220 -830 0 0 {name=p3051 lab=nq2}
C {lab_pin.sym} 2180 -800 0 0 {name=p3052 lab=nq2}
C {lab_pin.sym} 2220 -770 0 0 {name=p3053 lab=vss}
C {lab_pin.sym} 2220 -800 0 0 {name=p3054 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 2160 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -800 0 0 {name=Q2C model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 2420 -830 0 0 {name=p3061 lab=nq2}
C {lab_pin.sym} 2380 -800 0 0 {name=p3062 lab=nq2}
C {lab_pin.sym} 2420 -770 0 0 {name=p3063 lab=vss}
C {lab_pin.sym} 2420 -800 0 0 {name=p3064 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 2360 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -800 0 0 {name=Q2D model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 2620 -830 0 0 {name=p3071 lab=nq2}
C {lab_pin.sym} 2580 -800 0 0 {name=p3072 lab=nq2}
C {lab_pin.sym} 2620 -770 0 0 {name=p3073 lab=vss}
C {lab_pin.sym} 2620 -800 0 0 {name=p3074 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 2560 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 -800 0 0 {name=Q2E model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 2820 -830 0 0 {name=p3081 lab=nq2}
C {lab_pin.sym} 2780 -800 0 0 {name=p3082 lab=nq2}
C {lab_pin.sym} 2820 -770 0 0 {name=p3083 lab=vss}
C {lab_pin.sym} 2820 -800 0 0 {name=p3084 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 2760 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 -800 0 0 {name=Q2F model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 3020 -830 0 0 {name=p3091 lab=nq2}
C {lab_pin.sym} 2980 -800 0 0 {name=p3092 lab=nq2}
C {lab_pin.sym} 3020 -770 0 0 {name=p3093 lab=vss}
C {lab_pin.sym} 3020 -800 0 0 {name=p3094 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 2960 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 -800 0 0 {name=Q2G model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 3220 -830 0 0 {name=p3101 lab=nq2}
C {lab_pin.sym} 3180 -800 0 0 {name=p3102 lab=nq2}
C {lab_pin.sym} 3220 -770 0 0 {name=p3103 lab=vss}
C {lab_pin.sym} 3220 -800 0 0 {name=p3104 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 3160 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3400 -800 0 0 {name=Q2H model="npn13G2 selft=0" spiceprefix=X Nx=4}
C {lab_pin.sym} 3420 -830 0 0 {name=p3111 lab=nq2}
C {lab_pin.sym} 3380 -800 0 0 {name=p3112 lab=nq2}
C {lab_pin.sym} 3420 -770 0 0 {name=p3113 lab=vss}
C {lab_pin.sym} 3420 -800 0 0 {name=p3114 lab=vss}
T {unit of Q2, 4 emitters each, 1:8 with Q1} 3360 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 -1100 0 0 {name=Q3A model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -1130 0 0 {name=p3121 lab=sense}
C {lab_pin.sym} 1980 -1100 0 0 {name=p3122 lab=na}
C {lab_pin.sym} 2020 -1070 0 0 {name=p3123 lab=vss}
C {lab_pin.sym} 2020 -1100 0 0 {name=p3124 lab=vss}
T {unit of Q3, matched to the units of Q1} 1960 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2200 -1100 0 0 {name=Q3B model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -1130 0 0 {name=p3131 lab=sense}
C {lab_pin.sym} 2180 -1100 0 0 {name=p3132 lab=na}
C {lab_pin.sym} 2220 -1070 0 0 {name=p3133 lab=vss}
C {lab_pin.sym} 2220 -1100 0 0 {name=p3134 lab=vss}
T {unit of Q3, matched to the units of Q1} 2160 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 -1100 0 0 {name=Q3C model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -1130 0 0 {name=p3141 lab=sense}
C {lab_pin.sym} 2380 -1100 0 0 {name=p3142 lab=na}
C {lab_pin.sym} 2420 -1070 0 0 {name=p3143 lab=vss}
C {lab_pin.sym} 2420 -1100 0 0 {name=p3144 lab=vss}
T {unit of Q3, matched to the units of Q1} 2360 -1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2600 -1100 0 0 {name=Q3D model="npn13G2 selft=0" spiceprefix=X Nx=1}
C {lab_pin.sym} 2620 -1130 0 0 {name=p3151 lab=sense}
C {lab_pin.sym} 2580 -1100 0 0 {name=p3152 lab=na}
C {lab_pin.sym} 2620 -1070 0 0 {name=p3153 lab=vss}
C {lab_pin.sym} 2620 -1100 0 0 {name=p3154 lab=vss}
T {unit of Q3, matched to the units of Q1} 2560 -1050 0 0 0.2 0.2 {}
