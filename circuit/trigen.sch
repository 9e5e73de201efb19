v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by circuit/generators/trigen.py} -400 -520 0 0 0.3 0.3 {}
T {sources} -40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=32u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=mirror_n}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=mirror_n}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {itrim diode, 1792 um2 for 0.1% matching} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=itrim}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=itrim}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=mirror_n}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {stacked diode; its gate biases every cascode, so each source sits at the vgs of M1; 20/4 um for vgs above its vdsat when hot} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=32u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=source_n1}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=mirror_n}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {discharge source, matched to diode} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M4 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=discharge}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=itrim}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=source_n1}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=vss}
T {discharge cascode} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M5 l=32u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=source_n2}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=mirror_n}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=vss}
T {feeds pmos mirror, matched to diode} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M6 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l21 lab=mirror_p}
C {lab_pin.sym} -20 900 0 0 {name=l22 lab=itrim}
C {lab_pin.sym} 20 930 0 1 {name=l23 lab=source_n2}
C {lab_pin.sym} 20 900 0 1 {name=l24 lab=vss}
T {feed cascode} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M7 l=12u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l26 lab=mirror_p}
C {lab_pin.sym} 20 1130 0 1 {name=l27 lab=source_p0}
C {lab_pin.sym} 20 1100 0 1 {name=l28 lab=vdd}
T {pmos diode, w/l 8 in strong inversion, 1152 um2 for matching} 60 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M8 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l29 lab=source_p0}
C {lab_pin.sym} -20 1300 0 0 {name=l30 lab=cascode_p}
C {lab_pin.sym} 20 1330 0 1 {name=l31 lab=mirror_p}
C {lab_pin.sym} 20 1300 0 1 {name=l32 lab=vdd}
T {pmos diode cascode} 60 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M9 l=12u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l34 lab=mirror_p}
C {lab_pin.sym} 20 1530 0 1 {name=l35 lab=source_p1}
C {lab_pin.sym} 20 1500 0 1 {name=l36 lab=vdd}
T {charge source, matched to pmos diode} 60 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=M10 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l37 lab=source_p1}
C {lab_pin.sym} -20 1700 0 0 {name=l38 lab=cascode_p}
C {lab_pin.sym} 20 1730 0 1 {name=l39 lab=charge}
C {lab_pin.sym} 20 1700 0 1 {name=l40 lab=vdd}
T {charge cascode} 60 1680 0 0 0.2 0.2 {}
T {switches} 560 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l41 lab=charge}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=charge_off}
C {lab_pin.sym} 620 -70 0 1 {name=l43 lab=vtri_lead}
C {lab_pin.sym} 620 -100 0 1 {name=l44 lab=vdd}
T {charge switch, short for low injection} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=charge}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=charging}
C {lab_pin.sym} 620 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=vdd}
T {charge dump} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l49 lab=vtri_lead}
C {lab_pin.sym} 580 300 0 0 {name=l50 lab=charge_off}
C {lab_pin.sym} 620 330 0 1 {name=l51 lab=discharge}
C {lab_pin.sym} 620 300 0 1 {name=l52 lab=vss}
T {discharge switch} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l54 lab=charging}
C {lab_pin.sym} 620 530 0 1 {name=l55 lab=discharge}
C {lab_pin.sym} 620 500 0 1 {name=l56 lab=vss}
T {discharge dump} 660 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 700 0 0 {name=R3 w=2u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 670 0 0 {name=l57 lab=vtri_lead}
C {lab_pin.sym} 600 730 0 0 {name=l58 lab=vtri}
T {lead of R3*C1, cuts comparator delay} 660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C1 model=cap_cmim w=59u l=59u m=1 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l59 lab=vtri}
C {lab_pin.sym} 600 930 0 0 {name=l60 lab=vss}
T {ramp capacitor, 5.3 pF beside the comparator gates} 660 880 0 0 0.2 0.2 {}
T {bias} 1160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l61 lab=ibias}
C {lab_pin.sym} 1180 -100 0 0 {name=l62 lab=ibias}
C {lab_pin.sym} 1220 -70 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 -100 0 1 {name=l64 lab=vss}
T {ibias diode, 1 uA, 4 um2: its match sets the comparator delays} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l65 lab=bias_p}
C {lab_pin.sym} 1180 100 0 0 {name=l66 lab=ibias}
C {lab_pin.sym} 1220 130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l68 lab=vss}
T {feeds pmos bias diode, length of M20} 1260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l70 lab=bias_p}
C {lab_pin.sym} 1220 330 0 1 {name=l71 lab=bias_p}
C {lab_pin.sym} 1220 300 0 1 {name=l72 lab=vdd}
T {pmos bias diode, 1 uA, 8 um2: its match sets the vl comparator delay} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M25 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l73 lab=cascode_p}
C {lab_pin.sym} 1180 500 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 1220 530 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l76 lab=vss}
T {pmos cascode bias sink, 2 uA} 1260 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 700 0 0 {name=R2 w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 670 0 0 {name=l77 lab=cascode_p_drop}
C {lab_pin.sym} 1200 730 0 0 {name=l78 lab=cascode_p}
T {sets source vds near 0.2 V} 1260 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M26 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l80 lab=cascode_p_drop}
C {lab_pin.sym} 1220 930 0 1 {name=l81 lab=cascode_p_drop}
C {lab_pin.sym} 1220 900 0 1 {name=l82 lab=vdd}
T {replica of pmos cascode} 1260 880 0 0 0.2 0.2 {}
T {high comparator} 1760 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=M30 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l83 lab=high_tail}
C {lab_pin.sym} 1780 -100 0 0 {name=l84 lab=ibias}
C {lab_pin.sym} 1820 -70 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1820 -100 0 1 {name=l86 lab=vss}
T {tail 8 uA, sets comparator delay, length of M20} 1860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=M31 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l87 lab=high_diode}
C {lab_pin.sym} 1780 100 0 0 {name=l88 lab=vtri_lead}
C {lab_pin.sym} 1820 130 0 1 {name=l89 lab=high_tail}
C {lab_pin.sym} 1820 100 0 1 {name=l90 lab=vss}
T {input pair, 32 um2 for 1 mV offset; 16 um wide, as M32} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M32 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l91 lab=high_out1}
C {lab_pin.sym} 1780 300 0 0 {name=l92 lab=vh}
C {lab_pin.sym} 1820 330 0 1 {name=l93 lab=high_tail}
C {lab_pin.sym} 1820 300 0 1 {name=l94 lab=vss}
T {input pair, 32 um2 for 1 mV offset; 16 um wide, since its gate-drain capacitance kicks vh with the output swing} 1860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=M33 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l96 lab=high_diode}
C {lab_pin.sym} 1820 530 0 1 {name=l97 lab=high_diode}
C {lab_pin.sym} 1820 500 0 1 {name=l98 lab=vdd}
T {diode load, w/l 4 fits slow and cold, 36 um2 for matching} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M34 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1780 700 0 0 {name=l100 lab=high_out1}
C {lab_pin.sym} 1820 730 0 1 {name=l101 lab=high_out1}
C {lab_pin.sym} 1820 700 0 1 {name=l102 lab=vdd}
T {diode load, as M33} 1860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=M35 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=l104 lab=high_out1}
C {lab_pin.sym} 1820 930 0 1 {name=l105 lab=high_out2}
C {lab_pin.sym} 1820 900 0 1 {name=l106 lab=vdd}
T {pulls out2 up with the vh side current, as M34} 1860 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M39 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l108 lab=high_diode}
C {lab_pin.sym} 1820 1130 0 1 {name=l109 lab=high_sink}
C {lab_pin.sym} 1820 1100 0 1 {name=l110 lab=vdd}
T {copies the vtri side current, as M33} 1860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=M27 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l111 lab=high_sink}
C {lab_pin.sym} 1780 1300 0 0 {name=l112 lab=high_sink}
C {lab_pin.sym} 1820 1330 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1820 1300 0 1 {name=l114 lab=vss}
T {sink diode, 16 um2} 1860 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=M36 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l115 lab=high_out2}
C {lab_pin.sym} 1780 1500 0 0 {name=l116 lab=high_sink}
C {lab_pin.sym} 1820 1530 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l118 lab=vss}
T {pulls out2 down with the vtri side current, as M27} 1860 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1700 0 0 {name=MN37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1670 0 1 {name=l119 lab=high_buffer}
C {lab_pin.sym} 1780 1700 0 0 {name=l120 lab=high_out2}
C {lab_pin.sym} 1820 1730 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1820 1700 0 1 {name=l122 lab=vss}
T {trips high, early on falling input} 1860 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1900 0 0 {name=MP37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1780 1900 0 0 {name=l124 lab=high_out2}
C {lab_pin.sym} 1820 1930 0 1 {name=l125 lab=high_buffer}
C {lab_pin.sym} 1820 1900 0 1 {name=l126 lab=vdd}
T {trips high, early on falling input} 1860 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l127 lab=high_n}
C {lab_pin.sym} 1780 2100 0 0 {name=l128 lab=high_buffer}
C {lab_pin.sym} 1820 2130 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1820 2100 0 1 {name=l130 lab=vss}
T {trips low, early on rising input} 1860 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=MP38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1780 2300 0 0 {name=l132 lab=high_buffer}
C {lab_pin.sym} 1820 2330 0 1 {name=l133 lab=high_n}
C {lab_pin.sym} 1820 2300 0 1 {name=l134 lab=vdd}
T {trips low, early on rising input} 1860 2280 0 0 0.2 0.2 {}
T {low comparator} 2360 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M40 l=2u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2380 -100 0 0 {name=l136 lab=bias_p}
C {lab_pin.sym} 2420 -70 0 1 {name=l137 lab=low_tail}
C {lab_pin.sym} 2420 -100 0 1 {name=l138 lab=vdd}
T {tail 9 uA, length of M22} 2460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=M41 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l139 lab=low_tail}
C {lab_pin.sym} 2380 100 0 0 {name=l140 lab=vtri_lead}
C {lab_pin.sym} 2420 130 0 1 {name=l141 lab=low_out1}
C {lab_pin.sym} 2420 100 0 1 {name=l142 lab=vdd}
T {input pair, 32 um2 for 0.6 mV offset; vl holds 9.6 pF against the kickback} 2460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M42 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l143 lab=low_tail}
C {lab_pin.sym} 2380 300 0 0 {name=l144 lab=vl}
C {lab_pin.sym} 2420 330 0 1 {name=l145 lab=low_diode}
C {lab_pin.sym} 2420 300 0 1 {name=l146 lab=vdd}
T {input pair, 32 um2 for 0.6 mV offset; vl holds 9.6 pF against the kickback} 2460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=M43 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l147 lab=low_diode}
C {lab_pin.sym} 2380 500 0 0 {name=l148 lab=low_diode}
C {lab_pin.sym} 2420 530 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l150 lab=vss}
T {mirror load, long for low gm, 36 um2 for matching} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=M44 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l151 lab=low_out1}
C {lab_pin.sym} 2380 700 0 0 {name=l152 lab=low_diode}
C {lab_pin.sym} 2420 730 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l154 lab=vss}
T {mirror load, long for low gm, 36 um2 for matching} 2460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M45 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 1 {name=l155 lab=low_out2}
C {lab_pin.sym} 2380 900 0 0 {name=l156 lab=low_out1}
C {lab_pin.sym} 2420 930 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2420 900 0 1 {name=l158 lab=vss}
T {gain stage, w/l twice the load, short for light out1} 2460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=M46 l=2u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2380 1100 0 0 {name=l160 lab=bias_p}
C {lab_pin.sym} 2420 1130 0 1 {name=l161 lab=low_out2}
C {lab_pin.sym} 2420 1100 0 1 {name=l162 lab=vdd}
T {gain stage source 9 uA, length of M22} 2460 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=MN47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l163 lab=low_buffer}
C {lab_pin.sym} 2380 1300 0 0 {name=l164 lab=low_out2}
C {lab_pin.sym} 2420 1330 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l166 lab=vss}
T {trips high, early on falling input} 2460 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MP47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 2380 1500 0 0 {name=l168 lab=low_out2}
C {lab_pin.sym} 2420 1530 0 1 {name=l169 lab=low_buffer}
C {lab_pin.sym} 2420 1500 0 1 {name=l170 lab=vdd}
T {trips high, early on falling input} 2460 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1700 0 0 {name=MN48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1670 0 1 {name=l171 lab=low_n}
C {lab_pin.sym} 2380 1700 0 0 {name=l172 lab=low_buffer}
C {lab_pin.sym} 2420 1730 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 2420 1700 0 1 {name=l174 lab=vss}
T {trips low, early on rising input} 2460 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=MP48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2380 1900 0 0 {name=l176 lab=low_buffer}
C {lab_pin.sym} 2420 1930 0 1 {name=l177 lab=low_n}
C {lab_pin.sym} 2420 1900 0 1 {name=l178 lab=vdd}
T {trips low, early on rising input} 2460 1880 0 0 0.2 0.2 {}
T {latch} 2960 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=MN50A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -130 0 1 {name=l179 lab=charging}
C {lab_pin.sym} 2980 -100 0 0 {name=l180 lab=low_n}
C {lab_pin.sym} 3020 -70 0 1 {name=l181 lab=set_stack}
C {lab_pin.sym} 3020 -100 0 1 {name=l182 lab=vss}
T {latch gate} 3060 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN50B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 70 0 1 {name=l183 lab=set_stack}
C {lab_pin.sym} 2980 100 0 0 {name=l184 lab=latch_b}
C {lab_pin.sym} 3020 130 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 3020 100 0 1 {name=l186 lab=vss}
T {latch gate} 3060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 300 0 0 {name=MP50A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 2980 300 0 0 {name=l188 lab=low_n}
C {lab_pin.sym} 3020 330 0 1 {name=l189 lab=charging}
C {lab_pin.sym} 3020 300 0 1 {name=l190 lab=vdd}
T {latch gate} 3060 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 500 0 0 {name=MP50B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 2980 500 0 0 {name=l192 lab=latch_b}
C {lab_pin.sym} 3020 530 0 1 {name=l193 lab=charging}
C {lab_pin.sym} 3020 500 0 1 {name=l194 lab=vdd}
T {latch gate} 3060 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MN51A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 1 {name=l195 lab=latch_b}
C {lab_pin.sym} 2980 700 0 0 {name=l196 lab=charging}
C {lab_pin.sym} 3020 730 0 1 {name=l197 lab=reset_stack}
C {lab_pin.sym} 3020 700 0 1 {name=l198 lab=vss}
T {latch gate} 3060 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 900 0 0 {name=MN51B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 1 {name=l199 lab=reset_stack}
C {lab_pin.sym} 2980 900 0 0 {name=l200 lab=high_n}
C {lab_pin.sym} 3020 930 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 3020 900 0 1 {name=l202 lab=vss}
T {latch gate} 3060 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1100 0 0 {name=MP51A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1070 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2980 1100 0 0 {name=l204 lab=charging}
C {lab_pin.sym} 3020 1130 0 1 {name=l205 lab=latch_b}
C {lab_pin.sym} 3020 1100 0 1 {name=l206 lab=vdd}
T {latch gate} 3060 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1300 0 0 {name=MP51B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 2980 1300 0 0 {name=l208 lab=high_n}
C {lab_pin.sym} 3020 1330 0 1 {name=l209 lab=latch_b}
C {lab_pin.sym} 3020 1300 0 1 {name=l210 lab=vdd}
T {latch gate} 3060 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1500 0 0 {name=MN52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l211 lab=charge_off}
C {lab_pin.sym} 2980 1500 0 0 {name=l212 lab=charging}
C {lab_pin.sym} 3020 1530 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 3020 1500 0 1 {name=l214 lab=vss}
T {switch driver} 3060 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1700 0 0 {name=MP52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1670 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 2980 1700 0 0 {name=l216 lab=charging}
C {lab_pin.sym} 3020 1730 0 1 {name=l217 lab=charge_off}
C {lab_pin.sym} 3020 1700 0 1 {name=l218 lab=vdd}
T {switch driver} 3060 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1900 0 0 {name=MN53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1870 0 1 {name=l219 lab=clk}
C {lab_pin.sym} 2980 1900 0 0 {name=l220 lab=charge_off}
C {lab_pin.sym} 3020 1930 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 3020 1900 0 1 {name=l222 lab=vss}
T {clk buffer} 3060 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2100 0 0 {name=MP53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 2070 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 2980 2100 0 0 {name=l224 lab=charge_off}
C {lab_pin.sym} 3020 2130 0 1 {name=l225 lab=clk}
C {lab_pin.sym} 3020 2100 0 1 {name=l226 lab=vdd}
T {clk buffer} 3060 2080 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p227 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p228 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p229 lab=itrim}
C {ipin.sym} -400 -80 0 0 {name=p230 lab=ibias}
C {ipin.sym} -400 -40 0 0 {name=p231 lab=vh}
C {ipin.sym} -400 0 0 0 {name=p232 lab=vl}
C {opin.sym} -400 40 0 0 {name=p233 lab=vtri}
C {opin.sym} -400 80 0 0 {name=p234 lab=clk}
