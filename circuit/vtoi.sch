v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=vslope}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=fb}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vr}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=trim4}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=trim0}
C {opin.sym} -400 40 0 0 {name=p12 lab=itrim}
T {amplifier} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p13 lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=p14 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=p15 lab=ibias}
C {lab_pin.sym} 20 -200 0 1 {name=p16 lab=vss}
T {1 uA diode
weak inversion} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=2u w=2.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p17 lab=tail}
C {lab_pin.sym} 220 -170 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=p19 lab=ibias}
C {lab_pin.sym} 220 -200 0 1 {name=p20 lab=vss}
T {tail 0.65 uA
sets loop bandwidth} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p21 lab=mirror}
C {lab_pin.sym} 420 -170 0 1 {name=p22 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=p23 lab=fb}
C {lab_pin.sym} 420 -200 0 1 {name=p24 lab=vss}
T {input, weak inversion
area for offset} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=4u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p25 lab=gate}
C {lab_pin.sym} 620 -170 0 1 {name=p26 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=p27 lab=vslope}
C {lab_pin.sym} 620 -200 0 1 {name=p28 lab=vss}
T {input, weak inversion
area for offset} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=p30 lab=mirror}
C {lab_pin.sym} 380 -400 0 0 {name=p31 lab=mirror}
C {lab_pin.sym} 420 -400 0 1 {name=p32 lab=vdd}
T {load, mirror pole
well above crossover} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=p34 lab=gate}
C {lab_pin.sym} 580 -400 0 0 {name=p35 lab=mirror}
C {lab_pin.sym} 620 -400 0 1 {name=p36 lab=vdd}
T {load, mirror pole
well above crossover} 540 -350 0 0 0.2 0.2 {}
T {output stage} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M7 l=25u w=76.8u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=p38 lab=vr}
C {lab_pin.sym} 780 -400 0 0 {name=p39 lab=gate}
C {lab_pin.sym} 820 -400 0 1 {name=p40 lab=vdd}
T {64 units
same finger as dac} 740 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R1 w=0.5u l=207.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=p41 lab=vr}
C {lab_pin.sym} 800 -170 0 1 {name=p42 lab=vss}
T {vslope / R
length sets itrim} 740 -150 0 0 0.2 0.2 {}
T {dac legs} 0 -20 0 0 0.2 0.2 {}
T {written by circuit/generators/vtoi.py} -400 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M10 l=25u w=55.5u ng=185 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=p43 lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=p44 lab=leg}
C {lab_pin.sym} -20 100 0 0 {name=p45 lab=gate}
C {lab_pin.sym} 20 100 0 1 {name=p46 lab=vdd}
T {fixed leg, 46.25 units
area for matching} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M11 l=0.13u w=27.75u ng=185 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=p47 lab=leg}
C {lab_pin.sym} 20 330 0 1 {name=p48 lab=itrim}
C {lab_pin.sym} -20 300 0 0 {name=p49 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=p50 lab=vdd}
T {always on
same drop as steering} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M20 l=25u w=19.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=p51 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=p52 lab=leg4}
C {lab_pin.sym} 180 100 0 0 {name=p53 lab=gate}
C {lab_pin.sym} 220 100 0 1 {name=p54 lab=vdd}
T {16 units
area for matching} 140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M21 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=p55 lab=leg4}
C {lab_pin.sym} 220 330 0 1 {name=p56 lab=itrim}
C {lab_pin.sym} 180 300 0 0 {name=p57 lab=trimb4}
C {lab_pin.sym} 220 300 0 1 {name=p58 lab=vdd}
T {steer to itrim
narrow for leakage} 140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=M22 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=p59 lab=leg4}
C {lab_pin.sym} 220 530 0 1 {name=p60 lab=dump}
C {lab_pin.sym} 180 500 0 0 {name=p61 lab=trim4}
C {lab_pin.sym} 220 500 0 1 {name=p62 lab=vdd}
T {steer to dump
narrow for leakage} 140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=p63 lab=trimb4}
C {lab_pin.sym} 220 730 0 1 {name=p64 lab=vss}
C {lab_pin.sym} 180 700 0 0 {name=p65 lab=trim4}
C {lab_pin.sym} 220 700 0 1 {name=p66 lab=vss}
T {complement
static, minimum size} 140 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=p67 lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=p68 lab=trimb4}
C {lab_pin.sym} 180 900 0 0 {name=p69 lab=trim4}
C {lab_pin.sym} 220 900 0 1 {name=p70 lab=vdd}
T {complement
static, minimum size} 140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M30 l=25u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=p72 lab=leg3}
C {lab_pin.sym} 380 100 0 0 {name=p73 lab=gate}
C {lab_pin.sym} 420 100 0 1 {name=p74 lab=vdd}
T {8 units
area for matching} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M31 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=p75 lab=leg3}
C {lab_pin.sym} 420 330 0 1 {name=p76 lab=itrim}
C {lab_pin.sym} 380 300 0 0 {name=p77 lab=trimb3}
C {lab_pin.sym} 420 300 0 1 {name=p78 lab=vdd}
T {steer to itrim
narrow for leakage} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=M32 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=p79 lab=leg3}
C {lab_pin.sym} 420 530 0 1 {name=p80 lab=dump}
C {lab_pin.sym} 380 500 0 0 {name=p81 lab=trim3}
C {lab_pin.sym} 420 500 0 1 {name=p82 lab=vdd}
T {steer to dump
narrow for leakage} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=p83 lab=trimb3}
C {lab_pin.sym} 420 730 0 1 {name=p84 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=p85 lab=trim3}
C {lab_pin.sym} 420 700 0 1 {name=p86 lab=vss}
T {complement
static, minimum size} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=p87 lab=vdd}
C {lab_pin.sym} 420 930 0 1 {name=p88 lab=trimb3}
C {lab_pin.sym} 380 900 0 0 {name=p89 lab=trim3}
C {lab_pin.sym} 420 900 0 1 {name=p90 lab=vdd}
T {complement
static, minimum size} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M40 l=25u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=p91 lab=vdd}
C {lab_pin.sym} 620 130 0 1 {name=p92 lab=leg2}
C {lab_pin.sym} 580 100 0 0 {name=p93 lab=gate}
C {lab_pin.sym} 620 100 0 1 {name=p94 lab=vdd}
T {4 units
area for matching} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M41 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=p95 lab=leg2}
C {lab_pin.sym} 620 330 0 1 {name=p96 lab=itrim}
C {lab_pin.sym} 580 300 0 0 {name=p97 lab=trimb2}
C {lab_pin.sym} 620 300 0 1 {name=p98 lab=vdd}
T {steer to itrim
narrow for leakage} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M42 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=p99 lab=leg2}
C {lab_pin.sym} 620 530 0 1 {name=p100 lab=dump}
C {lab_pin.sym} 580 500 0 0 {name=p101 lab=trim2}
C {lab_pin.sym} 620 500 0 1 {name=p102 lab=vdd}
T {steer to dump
narrow for leakage} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=p103 lab=trimb2}
C {lab_pin.sym} 620 730 0 1 {name=p104 lab=vss}
C {lab_pin.sym} 580 700 0 0 {name=p105 lab=trim2}
C {lab_pin.sym} 620 700 0 1 {name=p106 lab=vss}
T {complement
static, minimum size} 540 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=p107 lab=vdd}
C {lab_pin.sym} 620 930 0 1 {name=p108 lab=trimb2}
C {lab_pin.sym} 580 900 0 0 {name=p109 lab=trim2}
C {lab_pin.sym} 620 900 0 1 {name=p110 lab=vdd}
T {complement
static, minimum size} 540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M50 l=25u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=p111 lab=vdd}
C {lab_pin.sym} 820 130 0 1 {name=p112 lab=leg1}
C {lab_pin.sym} 780 100 0 0 {name=p113 lab=gate}
C {lab_pin.sym} 820 100 0 1 {name=p114 lab=vdd}
T {2 units
area for matching} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M51 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=p115 lab=leg1}
C {lab_pin.sym} 820 330 0 1 {name=p116 lab=itrim}
C {lab_pin.sym} 780 300 0 0 {name=p117 lab=trimb1}
C {lab_pin.sym} 820 300 0 1 {name=p118 lab=vdd}
T {steer to itrim
narrow for leakage} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M52 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=p119 lab=leg1}
C {lab_pin.sym} 820 530 0 1 {name=p120 lab=dump}
C {lab_pin.sym} 780 500 0 0 {name=p121 lab=trim1}
C {lab_pin.sym} 820 500 0 1 {name=p122 lab=vdd}
T {steer to dump
narrow for leakage} 740 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=p123 lab=trimb1}
C {lab_pin.sym} 820 730 0 1 {name=p124 lab=vss}
C {lab_pin.sym} 780 700 0 0 {name=p125 lab=trim1}
C {lab_pin.sym} 820 700 0 1 {name=p126 lab=vss}
T {complement
static, minimum size} 740 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=p128 lab=trimb1}
C {lab_pin.sym} 780 900 0 0 {name=p129 lab=trim1}
C {lab_pin.sym} 820 900 0 1 {name=p130 lab=vdd}
T {complement
static, minimum size} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M60 l=25u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=p131 lab=vdd}
C {lab_pin.sym} 1020 130 0 1 {name=p132 lab=leg0}
C {lab_pin.sym} 980 100 0 0 {name=p133 lab=gate}
C {lab_pin.sym} 1020 100 0 1 {name=p134 lab=vdd}
T {1 unit
area for matching} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=M61 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=p135 lab=leg0}
C {lab_pin.sym} 1020 330 0 1 {name=p136 lab=itrim}
C {lab_pin.sym} 980 300 0 0 {name=p137 lab=trimb0}
C {lab_pin.sym} 1020 300 0 1 {name=p138 lab=vdd}
T {steer to itrim
narrow for leakage} 940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=M62 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=p139 lab=leg0}
C {lab_pin.sym} 1020 530 0 1 {name=p140 lab=dump}
C {lab_pin.sym} 980 500 0 0 {name=p141 lab=trim0}
C {lab_pin.sym} 1020 500 0 1 {name=p142 lab=vdd}
T {steer to dump
narrow for leakage} 940 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=p143 lab=trimb0}
C {lab_pin.sym} 1020 730 0 1 {name=p144 lab=vss}
C {lab_pin.sym} 980 700 0 0 {name=p145 lab=trim0}
C {lab_pin.sym} 1020 700 0 1 {name=p146 lab=vss}
T {complement
static, minimum size} 940 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=p147 lab=vdd}
C {lab_pin.sym} 1020 930 0 1 {name=p148 lab=trimb0}
C {lab_pin.sym} 980 900 0 0 {name=p149 lab=trim0}
C {lab_pin.sym} 1020 900 0 1 {name=p150 lab=vdd}
T {complement
static, minimum size} 940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=p151 lab=dump}
C {lab_pin.sym} 1220 130 0 1 {name=p152 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=p153 lab=dump}
C {lab_pin.sym} 1220 100 0 1 {name=p154 lab=vss}
T {dump diode
near itrim level} 1140 150 0 0 0.2 0.2 {}
