v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {written by circuit/generators/pwmcomp.py} -400 -520 0 0 0.3 0.3 {}
T {bias} -40 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {bias diode, 1 uA, long for matching} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=bias_p}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {copy of diode, feeds pmos bias} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=bias_p}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=bias_p}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {pmos bias diode} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M4 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=tail_n}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l16 lab=vss}
T {tail 8 uA, wide for low vdsat} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M5 l=1u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=bias_p}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=tail_p}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=vdd}
T {tail 8 uA, wide for low vdsat} 60 680 0 0 0.2 0.2 {}
T {input pairs} 560 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=nplus}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=tail_n}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vss}
T {weak inversion, area for offset} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l25 lab=nminus}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=vtri}
C {lab_pin.sym} 620 130 0 1 {name=l27 lab=tail_n}
C {lab_pin.sym} 620 100 0 1 {name=l28 lab=vss}
T {matched to M6} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l29 lab=tail_p}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 620 330 0 1 {name=l31 lab=pminus}
C {lab_pin.sym} 620 300 0 1 {name=l32 lab=vdd}
T {weak inversion, low vsg near vl at slow} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=M9 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l33 lab=tail_p}
C {lab_pin.sym} 580 500 0 0 {name=l34 lab=vtri}
C {lab_pin.sym} 620 530 0 1 {name=l35 lab=pplus}
C {lab_pin.sym} 620 500 0 1 {name=l36 lab=vdd}
T {matched to M8} 660 480 0 0 0.2 0.2 {}
T {diode loads} 1160 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 lab=nplus}
C {lab_pin.sym} 1220 -70 0 1 {name=l39 lab=nplus}
C {lab_pin.sym} 1220 -100 0 1 {name=l40 lab=vdd}
T {w/l 8, low vsg keeps M6 saturated at 0.75 V and ss 1.08 V} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1180 100 0 0 {name=l42 lab=nminus}
C {lab_pin.sym} 1220 130 0 1 {name=l43 lab=nminus}
C {lab_pin.sym} 1220 100 0 1 {name=l44 lab=vdd}
T {matched to M10} 1260 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=pminus}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=pminus}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=vss}
T {area for matching, keeps pair saturated} 1260 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l49 lab=pplus}
C {lab_pin.sym} 1180 500 0 0 {name=l50 lab=pplus}
C {lab_pin.sym} 1220 530 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 500 0 1 {name=l52 lab=vss}
T {matched to M12} 1260 480 0 0 0.2 0.2 {}
T {summing} 1760 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1780 -100 0 0 {name=l54 lab=nplus}
C {lab_pin.sym} 1820 -70 0 1 {name=l55 lab=sum}
C {lab_pin.sym} 1820 -100 0 1 {name=l56 lab=vdd}
T {1:1 with M10} 1860 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1780 100 0 0 {name=l58 lab=nminus}
C {lab_pin.sym} 1820 130 0 1 {name=l59 lab=nfold}
C {lab_pin.sym} 1820 100 0 1 {name=l60 lab=vdd}
T {1:1 with M11} 1860 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l61 lab=nfold}
C {lab_pin.sym} 1780 300 0 0 {name=l62 lab=nfold}
C {lab_pin.sym} 1820 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l64 lab=vss}
T {turns nminus current down} 1860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l65 lab=sum}
C {lab_pin.sym} 1780 500 0 0 {name=l66 lab=nfold}
C {lab_pin.sym} 1820 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1820 500 0 1 {name=l68 lab=vss}
T {1:1 with M16} 1860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l69 lab=sum}
C {lab_pin.sym} 1780 700 0 0 {name=l70 lab=pminus}
C {lab_pin.sym} 1820 730 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l72 lab=vss}
T {1:1 with M12} 1860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l73 lab=pfold}
C {lab_pin.sym} 1780 900 0 0 {name=l74 lab=pplus}
C {lab_pin.sym} 1820 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l76 lab=vss}
T {1:1 with M13} 1860 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 1100 0 0 {name=l78 lab=pfold}
C {lab_pin.sym} 1820 1130 0 1 {name=l79 lab=pfold}
C {lab_pin.sym} 1820 1100 0 1 {name=l80 lab=vdd}
T {turns pplus current up} 1860 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1300 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1780 1300 0 0 {name=l82 lab=pfold}
C {lab_pin.sym} 1820 1330 0 1 {name=l83 lab=sum}
C {lab_pin.sym} 1820 1300 0 1 {name=l84 lab=vdd}
T {1:1 with M20, l=1u for gain} 1860 1280 0 0 0.2 0.2 {}
T {buffer} 2360 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l85 lab=buffer}
C {lab_pin.sym} 2380 -100 0 0 {name=l86 lab=sum}
C {lab_pin.sym} 2420 -70 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2420 -100 0 1 {name=l88 lab=vss}
T {trip near sum balance} 2460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l90 lab=sum}
C {lab_pin.sym} 2420 130 0 1 {name=l91 lab=buffer}
C {lab_pin.sym} 2420 100 0 1 {name=l92 lab=vdd}
T {weak pmos sets trip} 2460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l93 lab=pwm}
C {lab_pin.sym} 2380 300 0 0 {name=l94 lab=buffer}
C {lab_pin.sym} 2420 330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l96 lab=vss}
T {drives inv_1 and wire} 2460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2380 500 0 0 {name=l98 lab=buffer}
C {lab_pin.sym} 2420 530 0 1 {name=l99 lab=pwm}
C {lab_pin.sym} 2420 500 0 1 {name=l100 lab=vdd}
T {twice M24 for equal edges} 2460 480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p101 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p102 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p103 lab=vctrl}
C {ipin.sym} -400 -80 0 0 {name=p104 lab=vtri}
C {ipin.sym} -400 -40 0 0 {name=p105 lab=ibias}
C {opin.sym} -400 0 0 0 {name=p106 lab=pwm}
