v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 300 -30 300 {}
N -30 300 0 300 {}
N -30 240 -30 300 {}
N -100 240 -30 240 {}
N -100 240 -100 270 {}
N -100 160 -100 240 {}
N -100 330 -100 345 {}
N -100 345 -100 360 {}
N -100 420 -100 480 {}
N 40 330 40 345 {}
N 40 345 40 360 {}
N 40 420 40 480 {}
N 80 -300 100 -300 {}
N 100 -300 100 -240 {}
N 40 -240 100 -240 {}
N 40 -270 40 -240 {}
N 40 -240 40 100 {}
N 40 100 40 270 {}
N 40 -345 40 -330 {}
N 40 -360 40 -345 {}
N 40 -480 40 -420 {}
N 520 30 520 80 {}
N 520 80 600 80 {}
N 600 80 680 80 {}
N 680 30 680 80 {}
N 600 80 600 170 {}
N 600 230 600 270 {}
N 600 270 600 300 {}
N 600 360 600 480 {}
N 420 -300 450 -300 {}
N 450 -300 480 -300 {}
N 450 -300 450 -240 {}
N 450 -240 520 -240 {}
N 520 -270 520 -240 {}
N 520 -240 520 -30 {}
N 720 -300 750 -300 {}
N 750 -300 780 -300 {}
N 750 -300 750 -240 {}
N 680 -240 750 -240 {}
N 680 -270 680 -240 {}
N 680 -240 680 -30 {}
N 380 -480 380 -330 {}
N 520 -480 520 -330 {}
N 680 -480 680 -330 {}
N 820 -480 820 -330 {}
N 820 -270 820 240 {}
N 820 240 820 270 {}
N 860 300 890 300 {}
N 890 300 920 300 {}
N 890 240 890 300 {}
N 820 240 890 240 {}
N 820 330 820 480 {}
N 960 330 960 480 {}
N 1220 -80 1220 -30 {}
N 1220 -80 1300 -80 {}
N 1300 -80 1380 -80 {}
N 1380 -80 1380 -30 {}
N 1300 -170 1300 -80 {}
N 1300 -260 1300 -230 {}
N 1300 -290 1300 -260 {}
N 1300 -480 1300 -350 {}
N 1120 300 1150 300 {}
N 1150 300 1180 300 {}
N 1150 240 1150 300 {}
N 1150 240 1220 240 {}
N 1220 240 1220 270 {}
N 1220 30 1220 240 {}
N 1420 300 1450 300 {}
N 1450 300 1480 300 {}
N 1450 240 1450 300 {}
N 1380 240 1450 240 {}
N 1380 240 1380 270 {}
N 1380 30 1380 240 {}
N 1080 330 1080 480 {}
N 1220 330 1220 480 {}
N 1380 330 1380 480 {}
N 1520 330 1520 480 {}
N 1520 -240 1520 270 {}
N 1520 -270 1520 -240 {}
N 1560 -300 1590 -300 {}
N 1590 -300 1620 -300 {}
N 1590 -300 1590 -240 {}
N 1520 -240 1590 -240 {}
N 1520 -480 1520 -330 {}
N 1660 -480 1660 -330 {}
N 360 0 440 0 {}
N 440 0 480 0 {}
N 440 0 440 120 {}
N 440 120 1160 120 {}
N 1160 0 1160 120 {}
N 1160 0 1180 0 {}
N 360 -100 760 -100 {}
N 760 -100 1440 -100 {}
N 1440 -100 1440 0 {}
N 1420 0 1440 0 {}
N 760 -100 760 0 {}
N 720 0 760 0 {}
N 380 -270 380 -140 {}
N 380 -140 960 -140 {}
N 960 -140 1080 -140 {}
N 1080 -140 1660 -140 {}
N 1660 -140 1780 -140 {}
N 1780 -140 1860 -140 {}
N 960 -140 960 270 {}
N 1080 -140 1080 270 {}
N 1660 -270 1660 -140 {}
N 1860 -140 1860 -80 {}
N 1860 -80 1880 -80 {}
N 1860 -80 1860 80 {}
N 1860 80 1880 80 {}
N 1920 -50 1920 0 {}
N 1920 0 1920 50 {}
N 1920 0 2020 0 {}
N 2020 -80 2020 0 {}
N 2020 -80 2040 -80 {}
N 2020 0 2020 80 {}
N 2020 80 2040 80 {}
N 2080 -50 2080 0 {}
N 2080 0 2080 50 {}
N 2080 0 2180 0 {}
N 1920 -480 1920 -110 {}
N 2080 -480 2080 -110 {}
N 1920 110 1920 480 {}
N 2080 110 2080 480 {}
N -180 240 -180 270 {}
N -180 240 -100 240 {}
N -180 330 -180 480 {}
N 200 -270 200 -240 {}
N 100 -240 200 -240 {}
N 200 -480 200 -330 {}
N 1780 -140 1780 -30 {}
N 1780 30 1780 480 {}
N -260 -480 40 -480 {}
N 40 -480 200 -480 {}
N 200 -480 380 -480 {}
N 380 -480 520 -480 {}
N 520 -480 680 -480 {}
N 680 -480 820 -480 {}
N 820 -480 1300 -480 {}
N 1300 -480 1520 -480 {}
N 1520 -480 1660 -480 {}
N 1660 -480 1920 -480 {}
N 1920 -480 2080 -480 {}
N -260 480 -180 480 {}
N -180 480 -100 480 {}
N -100 480 40 480 {}
N 40 480 600 480 {}
N 600 480 820 480 {}
N 820 480 960 480 {}
N 960 480 1080 480 {}
N 1080 480 1220 480 {}
N 1220 480 1380 480 {}
N 1380 480 1520 480 {}
N 1520 480 1780 480 {}
N 1780 480 1920 480 {}
N 1920 480 2080 480 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 300 0 1 {name=M1 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 300 0 0 {name=M2 l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -300 0 1 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M4 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -200 0 0 {name=M5 l=1u w=26u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M6 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=M7 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M8 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 1 {name=M9 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 1 {name=M11 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M12 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 1 {name=M13 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 1 {name=M14 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 1 {name=M16 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 300 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 1 {name=M18 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=M19 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -300 0 1 {name=M20 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 0 {name=M21 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 80 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -80 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 80 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -80 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 300 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -300 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 330 0 0 {name=M29 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -320 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 390 0 1 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 390 0 0 {name=M32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -390 0 1 {name=M33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bias} -200 -580 0 0 0.3 0.3 {}
T {nmos pair} 380 -580 0 0 0.3 0.3 {}
T {pmos pair} 1060 -580 0 0 0.3 0.3 {}
T {folds} 800 520 0 0 0.3 0.3 {}
T {buffer} 1860 -580 0 0 0.3 0.3 {}
T {bias diode, 1 uA, long for matching} -110 336 0 1 0.15 0.15 {}
C {lab_pin.sym} -100 300 0 0 {name=l1 sig_type=std_logic lab=vss}
T {copy of diode, feeds pmos bias} 50 336 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 300 0 1 {name=l2 sig_type=std_logic lab=vss}
T {pmos bias diode} 30 -264 0 1 0.15 0.15 {}
C {lab_pin.sym} 40 -300 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 160 0 0 {name=l4 sig_type=std_logic lab=ibias}
T {as M29 for one eighth of its current} -110 426 0 1 0.15 0.15 {}
C {lab_pin.sym} -100 390 0 0 {name=l5 sig_type=std_logic lab=vss}
T {as M31, wider for the 1.5 uA of M2} 50 426 0 0 0.15 0.15 {}
C {lab_pin.sym} 40 390 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 345 0 0 {name=l7 sig_type=std_logic lab=foot_diode}
C {lab_wire.sym} 40 345 0 0 {name=l8 sig_type=std_logic lab=foot_copy}
C {lab_pin.sym} -60 390 0 1 {name=l9 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 390 0 0 {name=l10 sig_type=std_logic lab=en}
T {a sixth of M30, as M3 carries a sixth of M5} 30 -354 0 1 0.15 0.15 {}
C {lab_pin.sym} 40 -390 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 40 -345 0 0 {name=l12 sig_type=std_logic lab=head_diode}
C {lab_pin.sym} 80 -390 0 1 {name=l13 sig_type=std_logic lab=enb}
C {lab_wire.sym} 40 100 0 0 {name=l14 sig_type=std_logic lab=bias_p}
T {tail 8 uA, wide for low vdsat} 610 236 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 200 0 1 {name=l15 sig_type=std_logic lab=vss}
T {weak inversion, area for offset} 530 36 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {matched to M6} 670 36 0 1 0.15 0.15 {}
C {lab_pin.sym} 680 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 80 0 0 {name=l18 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 560 200 0 0 {name=l19 sig_type=std_logic lab=ibias}
T {shares the tail leak while off, eight times M31 so the mirror keeps its ratio} 610 366 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 330 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 600 270 0 0 {name=l21 sig_type=std_logic lab=foot}
C {lab_pin.sym} 560 330 0 0 {name=l22 sig_type=std_logic lab=en}
T {1:1 with M10} 370 -264 0 1 0.15 0.15 {}
C {lab_pin.sym} 380 -300 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {w/l 8, low vsg keeps M6 saturated at 0.75 V and ss 1.08 V} 530 -264 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -300 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {matched to M10} 670 -264 0 1 0.15 0.15 {}
C {lab_pin.sym} 680 -300 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {1:1 with M11} 830 -264 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -300 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 520 -240 0 0 {name=l27 sig_type=std_logic lab=nplus}
C {lab_wire.sym} 680 -240 0 0 {name=l28 sig_type=std_logic lab=nminus}
T {turns nminus current down} 810 336 0 1 0.15 0.15 {}
C {lab_pin.sym} 820 300 0 0 {name=l29 sig_type=std_logic lab=vss}
T {1:1 with M16} 970 336 0 0 0.15 0.15 {}
C {lab_pin.sym} 960 300 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_wire.sym} 820 240 0 0 {name=l31 sig_type=std_logic lab=nfold}
T {tail 8 uA, wide for low vdsat} 1310 -164 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {weak inversion, low vsg near vl at slow} 1230 36 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 0 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {matched to M8} 1370 36 0 1 0.15 0.15 {}
C {lab_pin.sym} 1380 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1300 -80 0 0 {name=l35 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1260 -200 0 0 {name=l36 sig_type=std_logic lab=bias_p}
T {shares the tail leak while off, six times M33 so the mirror keeps its ratio} 1310 -284 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -320 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1300 -260 0 0 {name=l38 sig_type=std_logic lab=head}
C {lab_pin.sym} 1260 -320 0 0 {name=l39 sig_type=std_logic lab=enb}
T {1:1 with M12} 1070 336 0 1 0.15 0.15 {}
C {lab_pin.sym} 1080 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {area for matching, keeps pair saturated} 1230 336 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 300 0 1 {name=l41 sig_type=std_logic lab=vss}
T {matched to M12} 1370 336 0 1 0.15 0.15 {}
C {lab_pin.sym} 1380 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1:1 with M13} 1530 336 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 300 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1220 240 0 0 {name=l44 sig_type=std_logic lab=pminus}
C {lab_wire.sym} 1380 240 0 0 {name=l45 sig_type=std_logic lab=pplus}
T {turns pplus current up} 1510 -264 0 1 0.15 0.15 {}
C {lab_pin.sym} 1520 -300 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {1:1 with M20, l=1u for gain} 1670 -264 0 0 0.15 0.15 {}
C {lab_pin.sym} 1660 -300 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1520 -240 0 0 {name=l48 sig_type=std_logic lab=pfold}
C {lab_pin.sym} 360 0 0 0 {name=l49 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 360 -100 0 0 {name=l50 sig_type=std_logic lab=vtri}
C {lab_wire.sym} 1660 -140 0 0 {name=l51 sig_type=std_logic lab=sum}
T {trip near sum balance} 1930 116 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 80 0 1 {name=l52 sig_type=std_logic lab=vss}
T {weak pmos sets trip} 1930 -44 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -80 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {drives inv_1 and wire} 2090 116 0 0 0.15 0.15 {}
C {lab_pin.sym} 2080 80 0 1 {name=l54 sig_type=std_logic lab=vss}
T {twice M24 for equal edges} 2090 -44 0 0 0.15 0.15 {}
C {lab_pin.sym} 2080 -80 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1920 0 0 0 {name=l56 sig_type=std_logic lab=buffer}
T {minimum, holds ibias at vss while off} -170 336 0 0 0.15 0.15 {}
C {lab_pin.sym} -180 300 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 300 0 0 {name=l58 sig_type=std_logic lab=enb}
T {minimum, holds bias_p at vdd while off} 210 -264 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -300 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -300 0 0 {name=l60 sig_type=std_logic lab=en}
T {minimum, holds sum at vss while off, little load on sum} 1790 36 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 0 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 0 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} -260 -480 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -260 480 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l65 sig_type=std_logic lab=cmp}
C {iopin.sym} -480 -820 0 0 {name=p1 lab=vdd}
C {iopin.sym} -480 -780 0 0 {name=p2 lab=vss}
C {ipin.sym} -480 -740 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -480 -700 0 0 {name=p4 lab=vtri}
C {ipin.sym} -480 -660 0 0 {name=p5 lab=ibias}
C {opin.sym} -480 -620 0 0 {name=p6 lab=cmp}
C {ipin.sym} -480 -580 0 0 {name=p7 lab=en}
C {ipin.sym} -480 -540 0 0 {name=p8 lab=enb}
