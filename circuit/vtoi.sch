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
T {written by circuit/generators/vtoi.py} -400 -920 0 0 0.2 0.2 {}
T {bias} -200 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p13 lab=ibias}
C {lab_pin.sym} 20 -170 0 1 {name=p14 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=p15 lab=ibias}
C {lab_pin.sym} 20 -200 0 1 {name=p16 lab=vss}
T {1 uA diode
finger of the sinks} -60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M70 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=p17 lab=vbp}
C {lab_pin.sym} 20 -570 0 1 {name=p18 lab=vss}
C {lab_pin.sym} -20 -600 0 0 {name=p19 lab=ibias}
C {lab_pin.sym} 20 -600 0 1 {name=p20 lab=vss}
T {0.5 uA sink} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M71 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} 20 -770 0 1 {name=p22 lab=vbp}
C {lab_pin.sym} -20 -800 0 0 {name=p23 lab=vbp}
C {lab_pin.sym} 20 -800 0 1 {name=p24 lab=vdd}
T {source bias diode
density of M5, M6} -60 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -600 0 0 {name=M72 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=p25 lab=vpc}
C {lab_pin.sym} -180 -570 0 1 {name=p26 lab=vss}
C {lab_pin.sym} -220 -600 0 0 {name=p27 lab=ibias}
C {lab_pin.sym} -180 -600 0 1 {name=p28 lab=vss}
T {0.5 uA sink} -260 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -800 0 0 {name=M73 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -830 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} -180 -770 0 1 {name=p30 lab=vpc}
C {lab_pin.sym} -220 -800 0 0 {name=p31 lab=vpc}
C {lab_pin.sym} -180 -800 0 1 {name=p32 lab=vdd}
T {long diode
sets vsd of M5, M6} -260 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M74 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} -180 -170 0 1 {name=p34 lab=vnc}
C {lab_pin.sym} -220 -200 0 0 {name=p35 lab=vbp}
C {lab_pin.sym} -180 -200 0 1 {name=p36 lab=vdd}
T {0.5 uA source} -260 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=M75 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=p37 lab=vnc}
C {lab_pin.sym} -180 -370 0 1 {name=p38 lab=vss}
C {lab_pin.sym} -220 -400 0 0 {name=p39 lab=vnc}
C {lab_pin.sym} -180 -400 0 1 {name=p40 lab=vss}
T {long diode
sets vds of M13, M14} -260 -350 0 0 0.2 0.2 {}
T {folded cascode} 200 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p41 lab=tail}
C {lab_pin.sym} 220 -170 0 1 {name=p42 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=p43 lab=ibias}
C {lab_pin.sym} 220 -200 0 1 {name=p44 lab=vss}
T {tail 1.5 uA
gm sets loop gain} 140 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p45 lab=folda}
C {lab_pin.sym} 420 -170 0 1 {name=p46 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=p47 lab=fb}
C {lab_pin.sym} 420 -200 0 1 {name=p48 lab=vss}
T {input, weak inversion
160 um2 for offset} 340 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M4 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p49 lab=foldb}
C {lab_pin.sym} 620 -170 0 1 {name=p50 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=p51 lab=vslope}
C {lab_pin.sym} 620 -200 0 1 {name=p52 lab=vss}
T {input, weak inversion
160 um2 for offset} 540 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M5 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 420 -770 0 1 {name=p54 lab=folda}
C {lab_pin.sym} 380 -800 0 0 {name=p55 lab=vbp}
C {lab_pin.sym} 420 -800 0 1 {name=p56 lab=vdd}
T {folding source 1 uA
2 fingers of M71} 340 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M6 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=p57 lab=vdd}
C {lab_pin.sym} 620 -770 0 1 {name=p58 lab=foldb}
C {lab_pin.sym} 580 -800 0 0 {name=p59 lab=vbp}
C {lab_pin.sym} 620 -800 0 1 {name=p60 lab=vdd}
T {folding source 1 uA
2 fingers of M71} 540 -750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=p61 lab=folda}
C {lab_pin.sym} 420 -570 0 1 {name=p62 lab=mirror}
C {lab_pin.sym} 380 -600 0 0 {name=p63 lab=vpc}
C {lab_pin.sym} 420 -600 0 1 {name=p64 lab=vdd}
T {cascode
wide, low vsd} 340 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=p65 lab=foldb}
C {lab_pin.sym} 620 -570 0 1 {name=p66 lab=gate}
C {lab_pin.sym} 580 -600 0 0 {name=p67 lab=vpc}
C {lab_pin.sym} 620 -600 0 1 {name=p68 lab=vdd}
T {cascode
wide, low vsd} 540 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M15 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p69 lab=mirror}
C {lab_pin.sym} 420 -370 0 1 {name=p70 lab=sinka}
C {lab_pin.sym} 380 -400 0 0 {name=p71 lab=vnc}
C {lab_pin.sym} 420 -400 0 1 {name=p72 lab=vss}
T {cascode
weak inversion, low vds} 340 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M16 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=p73 lab=gate}
C {lab_pin.sym} 620 -370 0 1 {name=p74 lab=sinkb}
C {lab_pin.sym} 580 -400 0 0 {name=p75 lab=vnc}
C {lab_pin.sym} 620 -400 0 1 {name=p76 lab=vss}
T {cascode
weak inversion, low vds} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M13 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p77 lab=sinka}
C {lab_pin.sym} 420 30 0 1 {name=p78 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=p79 lab=shifted}
C {lab_pin.sym} 420 0 0 1 {name=p80 lab=vss}
T {wide-swing mirror, narrow
vgs leaves room for cascode} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M14 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p81 lab=sinkb}
C {lab_pin.sym} 620 30 0 1 {name=p82 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=p83 lab=shifted}
C {lab_pin.sym} 620 0 0 1 {name=p84 lab=vss}
T {wide-swing mirror, narrow
vgs leaves room for cascode} 540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M76 l=16u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=p86 lab=shifted}
C {lab_pin.sym} 180 0 0 0 {name=p87 lab=mirror}
C {lab_pin.sym} 220 0 0 1 {name=p88 lab=vss}
T {level shift, long
shares room of M8 and M15} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=M77 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=p89 lab=shifted}
C {lab_pin.sym} -180 30 0 1 {name=p90 lab=vss}
C {lab_pin.sym} -220 0 0 0 {name=p91 lab=ibias}
C {lab_pin.sym} -180 0 0 1 {name=p92 lab=vss}
T {0.5 uA sink} -260 50 0 0 0.2 0.2 {}
T {output stage} 800 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M7 l=25u w=76.8u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 820 -570 0 1 {name=p94 lab=vr}
C {lab_pin.sym} 780 -600 0 0 {name=p95 lab=gate}
C {lab_pin.sym} 820 -600 0 1 {name=p96 lab=vdd}
T {64 units
same finger as dac} 740 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R1 w=1u l=430.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=p97 lab=vr}
C {lab_pin.sym} 800 -170 0 1 {name=p98 lab=vss}
T {vslope / R, length sets itrim
1 um wide: the kit spreads rppd by width} 740 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -600 0 0 {name=C1 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 1 {name=p99 lab=gate}
C {lab_pin.sym} 1000 -570 0 1 {name=p100 lab=zero}
T {miller capacitor
sets crossover} 940 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -400 0 0 {name=R2 w=1u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 1 {name=p101 lab=zero}
C {lab_pin.sym} 1000 -370 0 1 {name=p102 lab=vr}
T {nulling resistor
zero near crossover} 940 -350 0 0 0.2 0.2 {}
T {dac legs} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M10 l=25u w=55.2u ng=184 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p103 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=p104 lab=leg}
C {lab_pin.sym} -20 200 0 0 {name=p105 lab=gate}
C {lab_pin.sym} 20 200 0 1 {name=p106 lab=vdd}
T {fixed leg, 46 units, span up 24.2%
area for matching} -60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=27.6u ng=184 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=p107 lab=leg}
C {lab_pin.sym} 20 430 0 1 {name=p108 lab=itrim}
C {lab_pin.sym} -20 400 0 0 {name=p109 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=p110 lab=vdd}
T {always on
same drop as steering} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M20 l=25u w=19.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=p111 lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=p112 lab=leg4}
C {lab_pin.sym} 180 200 0 0 {name=p113 lab=gate}
C {lab_pin.sym} 220 200 0 1 {name=p114 lab=vdd}
T {16 units
area for matching} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M21 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p115 lab=leg4}
C {lab_pin.sym} 220 430 0 1 {name=p116 lab=itrim}
C {lab_pin.sym} 180 400 0 0 {name=p117 lab=trimb4}
C {lab_pin.sym} 220 400 0 1 {name=p118 lab=vdd}
T {steer to itrim
narrow for leakage} 140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M22 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p119 lab=leg4}
C {lab_pin.sym} 220 630 0 1 {name=p120 lab=dump}
C {lab_pin.sym} 180 600 0 0 {name=p121 lab=trim4}
C {lab_pin.sym} 220 600 0 1 {name=p122 lab=vdd}
T {steer to dump
narrow for leakage} 140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=p123 lab=trimb4}
C {lab_pin.sym} 220 830 0 1 {name=p124 lab=vss}
C {lab_pin.sym} 180 800 0 0 {name=p125 lab=trim4}
C {lab_pin.sym} 220 800 0 1 {name=p126 lab=vss}
T {complement
static, minimum size} 140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=p127 lab=vdd}
C {lab_pin.sym} 220 1030 0 1 {name=p128 lab=trimb4}
C {lab_pin.sym} 180 1000 0 0 {name=p129 lab=trim4}
C {lab_pin.sym} 220 1000 0 1 {name=p130 lab=vdd}
T {complement
static, minimum size} 140 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M30 l=25u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=p131 lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=p132 lab=leg3}
C {lab_pin.sym} 380 200 0 0 {name=p133 lab=gate}
C {lab_pin.sym} 420 200 0 1 {name=p134 lab=vdd}
T {8 units
area for matching} 340 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M31 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=p135 lab=leg3}
C {lab_pin.sym} 420 430 0 1 {name=p136 lab=itrim}
C {lab_pin.sym} 380 400 0 0 {name=p137 lab=trimb3}
C {lab_pin.sym} 420 400 0 1 {name=p138 lab=vdd}
T {steer to itrim
narrow for leakage} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M32 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p139 lab=leg3}
C {lab_pin.sym} 420 630 0 1 {name=p140 lab=dump}
C {lab_pin.sym} 380 600 0 0 {name=p141 lab=trim3}
C {lab_pin.sym} 420 600 0 1 {name=p142 lab=vdd}
T {steer to dump
narrow for leakage} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=p143 lab=trimb3}
C {lab_pin.sym} 420 830 0 1 {name=p144 lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=p145 lab=trim3}
C {lab_pin.sym} 420 800 0 1 {name=p146 lab=vss}
T {complement
static, minimum size} 340 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=p147 lab=vdd}
C {lab_pin.sym} 420 1030 0 1 {name=p148 lab=trimb3}
C {lab_pin.sym} 380 1000 0 0 {name=p149 lab=trim3}
C {lab_pin.sym} 420 1000 0 1 {name=p150 lab=vdd}
T {complement
static, minimum size} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M40 l=25u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p151 lab=vdd}
C {lab_pin.sym} 620 230 0 1 {name=p152 lab=leg2}
C {lab_pin.sym} 580 200 0 0 {name=p153 lab=gate}
C {lab_pin.sym} 620 200 0 1 {name=p154 lab=vdd}
T {4 units
area for matching} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M41 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p155 lab=leg2}
C {lab_pin.sym} 620 430 0 1 {name=p156 lab=itrim}
C {lab_pin.sym} 580 400 0 0 {name=p157 lab=trimb2}
C {lab_pin.sym} 620 400 0 1 {name=p158 lab=vdd}
T {steer to itrim
narrow for leakage} 540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=M42 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p159 lab=leg2}
C {lab_pin.sym} 620 630 0 1 {name=p160 lab=dump}
C {lab_pin.sym} 580 600 0 0 {name=p161 lab=trim2}
C {lab_pin.sym} 620 600 0 1 {name=p162 lab=vdd}
T {steer to dump
narrow for leakage} 540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=p163 lab=trimb2}
C {lab_pin.sym} 620 830 0 1 {name=p164 lab=vss}
C {lab_pin.sym} 580 800 0 0 {name=p165 lab=trim2}
C {lab_pin.sym} 620 800 0 1 {name=p166 lab=vss}
T {complement
static, minimum size} 540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p167 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=p168 lab=trimb2}
C {lab_pin.sym} 580 1000 0 0 {name=p169 lab=trim2}
C {lab_pin.sym} 620 1000 0 1 {name=p170 lab=vdd}
T {complement
static, minimum size} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M50 l=25u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p171 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=p172 lab=leg1}
C {lab_pin.sym} 780 200 0 0 {name=p173 lab=gate}
C {lab_pin.sym} 820 200 0 1 {name=p174 lab=vdd}
T {2 units
area for matching} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M51 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=p175 lab=leg1}
C {lab_pin.sym} 820 430 0 1 {name=p176 lab=itrim}
C {lab_pin.sym} 780 400 0 0 {name=p177 lab=trimb1}
C {lab_pin.sym} 820 400 0 1 {name=p178 lab=vdd}
T {steer to itrim
narrow for leakage} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M52 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=p179 lab=leg1}
C {lab_pin.sym} 820 630 0 1 {name=p180 lab=dump}
C {lab_pin.sym} 780 600 0 0 {name=p181 lab=trim1}
C {lab_pin.sym} 820 600 0 1 {name=p182 lab=vdd}
T {steer to dump
narrow for leakage} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=p183 lab=trimb1}
C {lab_pin.sym} 820 830 0 1 {name=p184 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=p185 lab=trim1}
C {lab_pin.sym} 820 800 0 1 {name=p186 lab=vss}
T {complement
static, minimum size} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=p187 lab=vdd}
C {lab_pin.sym} 820 1030 0 1 {name=p188 lab=trimb1}
C {lab_pin.sym} 780 1000 0 0 {name=p189 lab=trim1}
C {lab_pin.sym} 820 1000 0 1 {name=p190 lab=vdd}
T {complement
static, minimum size} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M60 l=25u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p191 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=p192 lab=leg0}
C {lab_pin.sym} 980 200 0 0 {name=p193 lab=gate}
C {lab_pin.sym} 1020 200 0 1 {name=p194 lab=vdd}
T {1 unit
area for matching} 940 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M61 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=p195 lab=leg0}
C {lab_pin.sym} 1020 430 0 1 {name=p196 lab=itrim}
C {lab_pin.sym} 980 400 0 0 {name=p197 lab=trimb0}
C {lab_pin.sym} 1020 400 0 1 {name=p198 lab=vdd}
T {steer to itrim
narrow for leakage} 940 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M62 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=p199 lab=leg0}
C {lab_pin.sym} 1020 630 0 1 {name=p200 lab=dump}
C {lab_pin.sym} 980 600 0 0 {name=p201 lab=trim0}
C {lab_pin.sym} 1020 600 0 1 {name=p202 lab=vdd}
T {steer to dump
narrow for leakage} 940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=p203 lab=trimb0}
C {lab_pin.sym} 1020 830 0 1 {name=p204 lab=vss}
C {lab_pin.sym} 980 800 0 0 {name=p205 lab=trim0}
C {lab_pin.sym} 1020 800 0 1 {name=p206 lab=vss}
T {complement
static, minimum size} 940 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=p207 lab=vdd}
C {lab_pin.sym} 1020 1030 0 1 {name=p208 lab=trimb0}
C {lab_pin.sym} 980 1000 0 0 {name=p209 lab=trim0}
C {lab_pin.sym} 1020 1000 0 1 {name=p210 lab=vdd}
T {complement
static, minimum size} 940 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p211 lab=dump}
C {lab_pin.sym} 1220 230 0 1 {name=p212 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=p213 lab=dump}
C {lab_pin.sym} 1220 200 0 1 {name=p214 lab=vss}
T {dump diode
near itrim level} 1140 250 0 0 0.2 0.2 {}
