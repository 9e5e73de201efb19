v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -40 -140 0 0 0.3 0.3 {}
T {bias diode, 1 uA, long for matching} 60 -20 0 0 0.2 0.2 {}
T {copy of diode, feeds pmos bias} 60 180 0 0 0.2 0.2 {}
T {pmos bias diode} 60 380 0 0 0.2 0.2 {}
T {tail 8 uA, wide for low vdsat} 60 580 0 0 0.2 0.2 {}
T {tail 8 uA, wide for low vdsat} 60 780 0 0 0.2 0.2 {}
T {input pairs} 460 -140 0 0 0.3 0.3 {}
T {weak inversion, low vgs at vl} 560 -20 0 0 0.2 0.2 {}
T {matched to M6} 560 180 0 0 0.2 0.2 {}
T {weak inversion, high limit at slow} 560 380 0 0 0.2 0.2 {}
T {matched to M8} 560 580 0 0 0.2 0.2 {}
T {diode loads} 960 -140 0 0 0.3 0.3 {}
T {small for speed, keeps pair saturated} 1060 -20 0 0 0.2 0.2 {}
T {matched to M10} 1060 180 0 0 0.2 0.2 {}
T {area for matching, keeps pair saturated} 1060 380 0 0 0.2 0.2 {}
T {matched to M12} 1060 580 0 0 0.2 0.2 {}
T {summing} 1460 -140 0 0 0.3 0.3 {}
T {1:1 with M10, l=1u for gain} 1560 -20 0 0 0.2 0.2 {}
T {1:1 with M11} 1560 180 0 0 0.2 0.2 {}
T {turns nminus current down} 1560 380 0 0 0.2 0.2 {}
T {1:1 with M16} 1560 580 0 0 0.2 0.2 {}
T {1:1 with M12} 1560 780 0 0 0.2 0.2 {}
T {1:1 with M13} 1560 980 0 0 0.2 0.2 {}
T {turns pplus current up} 1560 1180 0 0 0.2 0.2 {}
T {1:1 with M20, l=1u for gain} 1560 1380 0 0 0.2 0.2 {}
T {buffer} 1960 -140 0 0 0.3 0.3 {}
T {trip near sum balance} 2060 -20 0 0 0.2 0.2 {}
T {weak pmos sets trip} 2060 180 0 0 0.2 0.2 {}
T {drives inv_1 and wire} 2060 380 0 0 0.2 0.2 {}
T {twice M24 for equal edges} 2060 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=bias_p}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=bias_p}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=bias_p}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M4 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l13 lab=tail_n}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 l=1u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=bias_p}
C {lab_pin.sym} 20 830 0 1 {name=l19 lab=tail_p}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=nplus}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=vctrl}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=tail_n}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M7 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l25 lab=nminus}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=vtri}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=tail_n}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M8 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l29 lab=tail_p}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=vctrl}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=pminus}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=M9 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l33 lab=tail_p}
C {lab_pin.sym} 480 600 0 0 {name=l34 lab=vtri}
C {lab_pin.sym} 520 630 0 1 {name=l35 lab=pplus}
C {lab_pin.sym} 520 600 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l38 lab=nplus}
C {lab_pin.sym} 1020 30 0 1 {name=l39 lab=nplus}
C {lab_pin.sym} 1020 0 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=nminus}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=nminus}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l45 lab=pminus}
C {lab_pin.sym} 980 400 0 0 {name=l46 lab=pminus}
C {lab_pin.sym} 1020 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M13 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l49 lab=pplus}
C {lab_pin.sym} 980 600 0 0 {name=l50 lab=pplus}
C {lab_pin.sym} 1020 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M14 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l54 lab=nplus}
C {lab_pin.sym} 1520 30 0 1 {name=l55 lab=sum}
C {lab_pin.sym} 1520 0 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=M15 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l58 lab=nminus}
C {lab_pin.sym} 1520 230 0 1 {name=l59 lab=nfold}
C {lab_pin.sym} 1520 200 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M16 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l61 lab=nfold}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=nfold}
C {lab_pin.sym} 1520 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M17 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l65 lab=sum}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=nfold}
C {lab_pin.sym} 1520 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=M18 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l69 lab=sum}
C {lab_pin.sym} 1480 800 0 0 {name=l70 lab=pminus}
C {lab_pin.sym} 1520 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=M19 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l73 lab=pfold}
C {lab_pin.sym} 1480 1000 0 0 {name=l74 lab=pplus}
C {lab_pin.sym} 1520 1030 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l78 lab=pfold}
C {lab_pin.sym} 1520 1230 0 1 {name=l79 lab=pfold}
C {lab_pin.sym} 1520 1200 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1400 0 0 {name=M21 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l82 lab=pfold}
C {lab_pin.sym} 1520 1430 0 1 {name=l83 lab=sum}
C {lab_pin.sym} 1520 1400 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l85 lab=buffer}
C {lab_pin.sym} 1980 0 0 0 {name=l86 lab=sum}
C {lab_pin.sym} 2020 30 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l90 lab=sum}
C {lab_pin.sym} 2020 230 0 1 {name=l91 lab=buffer}
C {lab_pin.sym} 2020 200 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l93 lab=pwm}
C {lab_pin.sym} 1980 400 0 0 {name=l94 lab=buffer}
C {lab_pin.sym} 2020 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l98 lab=buffer}
C {lab_pin.sym} 2020 630 0 1 {name=l99 lab=pwm}
C {lab_pin.sym} 2020 600 0 1 {name=l100 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=vtri}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 0 0 0 {name=p6 lab=pwm}
