v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -200 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -1100 0 0 {name=M71 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {source bias diode,
density of M5, M6} 140 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -1100 0 0 {name=M73 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long diode,
sets vsd of M5, M6} 260 -1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -1100 0 0 {name=M74 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.5 uA source} 500 -1250 0 0 0.2 0.2 {}
C {lab_wire.sym} 120 -900 0 0 {name=l1 lab=vbp}
C {lab_wire.sym} 240 -900 0 0 {name=l2 lab=vpc}
C {lab_wire.sym} 480 -900 0 0 {name=l3 lab=vnc}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -100 0 0 {name=M1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA diode,
finger of
the sinks} -130 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=M70 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 uA
sink} 70 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 0 {name=M72 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 uA
sink} 190 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 0 {name=M75 l=16u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long diode,
sets vds of
M13, M14} 420 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} -240 -160 0 0 {name=l4 lab=ibias}
T {folded cascode} 560 -1300 0 0 0.3 0.3 {}
T {gate leakage of M7 and the dac legs (up to 8 nA at ff and 125 C) loads the gate line below the} 560 -1270 0 0 0.15 0.15 {}
T {cascodes' output resistance, so the loop gain is set by the tail current} 560 -1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -1100 0 0 {name=M5 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding source 1 uA,
2 fingers of M71} 670 -1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -1100 0 0 {name=M6 l=2u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {folding source 1 uA,
2 fingers of M71} 970 -1270 0 0 0.2 0.2 {}
C {lab_wire.sym} 700 -900 0 0 {name=l5 lab=folda}
C {lab_wire.sym} 1000 -900 0 0 {name=l6 lab=foldb}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -980 0 0 {name=M3 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, weak inversion,
160 um2 for offset} 630 -910 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -980 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -980 0 1 {name=M4 l=4u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, weak inversion,
160 um2 for offset} 970 -910 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -980 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 760 -980 0 0 {name=l9 lab=fb}
C {lab_pin.sym} 940 -980 0 1 {name=l10 lab=vslope}
C {sg13g2_pr/sg13_lv_nmos.sym} 830 -860 0 0 {name=M2 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail 1.5 uA,
gm sets loop gain} 870 -840 0 0 0.2 0.2 {}
C {lab_pin.sym} 870 -860 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 870 -920 0 0 {name=l12 lab=tail}
C {lab_pin.sym} 810 -860 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 850 -830 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -700 0 0 {name=M8 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode,
wide, low vsd} 540 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -700 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -700 0 0 {name=M9 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode,
wide, low vsd} 1020 -740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -700 0 1 {name=l16 lab=vdd}
C {lab_wire.sym} 700 -640 0 0 {name=l17 lab=mirror}
C {lab_wire.sym} 1000 -640 0 0 {name=l18 lab=gate}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -500 0 0 {name=M15 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, weak
inversion, low vds} 520 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -500 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -500 0 0 {name=M16 l=2u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, weak
inversion, low vds} 1020 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -500 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 700 -400 0 0 {name=l21 lab=sinka}
C {lab_wire.sym} 1000 -400 0 0 {name=l22 lab=sinkb}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -100 0 0 {name=M13 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide-swing mirror,
narrow vgs leaves
room for cascode} 530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -100 0 0 {name=M14 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide-swing mirror,
narrow vgs leaves
room for cascode} 1020 -60 0 0 0.2 0.2 {}
T {the mirror's vgs alone cannot hold vds of M13 and M15 above vdsat at 125 C, so the diode side's} 560 60 0 0 0.15 0.15 {}
T {cascode drain sits one follower vgs above the mirror gates} 560 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -580 0 0 {name=M76 l=16u w=3.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {level shift, long,
shares room of
M8 and M15} 810 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 800 -610 0 1 {name=l24 lab=vdd}
C {lab_wire.sym} 800 -400 0 0 {name=l25 lab=shifted}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -250 0 0 {name=M77 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 uA
sink} 890 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -250 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 840 -250 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 880 -220 0 1 {name=l28 lab=vss}
T {output stage} 1100 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -1100 0 0 {name=M7 l=25u w=76.8u ng=256 m=1 model=sg13_lv_pmos spiceprefix=X}
T {64 units,
same finger as dac} 1180 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -1100 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=R1 w=1u l=430.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vslope / R, length sets itrim,
1 um wide: the kit
spreads rppd by width} 1220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -400 0 0 {name=C1 model=cap_cmim w=90u l=90u m=1 spiceprefix=X}
T {miller capacitor,
sets crossover} 1010 -420 0 0 0.2 0.2 {}
C {lab_wire.sym} 1120 -350 0 0 {name=l30 lab=zero}
C {sg13g2_pr/rppd.sym} 1120 -300 0 0 {name=R2 w=1u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
T {nulling resistor,
zero near crossover} 1000 -280 0 0 0.2 0.2 {}
C {lab_pin.sym} 1260 -500 0 1 {name=l31 lab=vr}
T {dac legs} 1300 -1300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -1100 0 0 {name=M10 l=25u w=55.2u ng=184 m=1 model=sg13_lv_pmos spiceprefix=X}
T {fixed leg, 46 units,
span up 24.2%,
area for matching} 1300 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -1100 0 1 {name=l32 lab=vdd}
C {lab_wire.sym} 1340 -960 0 0 {name=l33 lab=leg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -900 0 0 {name=M11 l=0.13u w=27.6u ng=184 m=1 model=sg13_lv_pmos spiceprefix=X}
T {always on,
same drop
as steering} 1200 -850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1360 -900 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1300 -900 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -1100 0 0 {name=M20 l=25u w=19.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16 units,
area for
matching} 1550 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -1100 0 1 {name=l36 lab=vdd}
C {lab_wire.sym} 1580 -960 0 0 {name=l37 lab=leg4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -900 0 0 {name=M21 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to itrim,
narrow for
leakage} 1570 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -900 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -900 0 0 {name=M22 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to dump,
narrow for
leakage} 1690 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 -900 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 -600 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement,
static,
minimum size} 1660 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 -600 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -450 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement,
static,
minimum size} 1660 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1660 -450 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1640 -630 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1640 -420 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1600 -300 0 0 {name=l44 lab=trim4}
C {lab_wire.sym} 1540 -700 0 0 {name=l45 lab=trimb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -1100 0 0 {name=M30 l=25u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8 units,
area for
matching} 1790 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -1100 0 1 {name=l46 lab=vdd}
C {lab_wire.sym} 1820 -960 0 0 {name=l47 lab=leg3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -900 0 0 {name=M31 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to itrim,
narrow for
leakage} 1810 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -900 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -900 0 0 {name=M32 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to dump,
narrow for
leakage} 1930 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1960 -900 0 1 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -600 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement,
static,
minimum size} 1900 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -450 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement,
static,
minimum size} 1900 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 -450 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1880 -630 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1880 -420 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1840 -300 0 0 {name=l54 lab=trim3}
C {lab_wire.sym} 1780 -700 0 0 {name=l55 lab=trimb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -1100 0 0 {name=M40 l=25u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4 units,
area for
matching} 2030 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -1100 0 1 {name=l56 lab=vdd}
C {lab_wire.sym} 2060 -960 0 0 {name=l57 lab=leg2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -900 0 0 {name=M41 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to itrim,
narrow for
leakage} 2050 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2080 -900 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -900 0 0 {name=M42 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to dump,
narrow for
leakage} 2170 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -900 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement,
static,
minimum size} 2140 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -600 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -450 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement,
static,
minimum size} 2140 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2140 -450 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2120 -630 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2120 -420 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2080 -300 0 0 {name=l64 lab=trim2}
C {lab_wire.sym} 2020 -700 0 0 {name=l65 lab=trimb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -1100 0 0 {name=M50 l=25u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 units,
area for
matching} 2270 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -1100 0 1 {name=l66 lab=vdd}
C {lab_wire.sym} 2300 -960 0 0 {name=l67 lab=leg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -900 0 0 {name=M51 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to itrim,
narrow for
leakage} 2290 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 -900 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=M52 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to dump,
narrow for
leakage} 2410 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2440 -900 0 1 {name=l69 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 -600 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement,
static,
minimum size} 2380 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -600 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -450 0 0 {name=M53 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement,
static,
minimum size} 2380 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -450 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2360 -630 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2360 -420 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2320 -300 0 0 {name=l74 lab=trim1}
C {lab_wire.sym} 2260 -700 0 0 {name=l75 lab=trimb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -1100 0 0 {name=M60 l=25u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1 unit,
area for
matching} 2510 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 -1100 0 1 {name=l76 lab=vdd}
C {lab_wire.sym} 2540 -960 0 0 {name=l77 lab=leg0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 -900 0 0 {name=M61 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to itrim,
narrow for
leakage} 2530 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 -900 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -900 0 0 {name=M62 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to dump,
narrow for
leakage} 2650 -790 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -900 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -600 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {complement,
static,
minimum size} 2620 -630 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -600 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -450 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {complement,
static,
minimum size} 2620 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 -450 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 2600 -630 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2600 -420 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2560 -300 0 0 {name=l84 lab=trim0}
C {lab_wire.sym} 2500 -700 0 0 {name=l85 lab=trimb0}
C {lab_pin.sym} 2920 -820 0 1 {name=l86 lab=itrim}
C {lab_wire.sym} 2200 -780 0 0 {name=l87 lab=dump}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -700 0 0 {name=M12 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump diode,
near itrim level} 2800 -720 0 0 0.2 0.2 {}
C {lab_pin.sym} 2800 -700 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2780 -670 0 1 {name=l89 lab=vss}
C {lab_wire.sym} 1600 -1200 0 0 {name=l90 lab=vdds}
C {lab_pin.sym} -240 -1200 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} -240 0 0 1 {name=l92 lab=vss}
T {power-down} -200 -1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -1100 0 0 {name=M78 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls vbp up
while off,
minimum size} -140 -1270 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 -1100 0 0 {name=l93 lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -1100 0 0 {name=M79 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pulls vpc up
while off,
as M78} 330 -1200 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -1100 0 0 {name=l94 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -100 0 0 {name=M80 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the sinks
off, minimum: a
longer nmos leaks
more when hot} -310 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 -100 0 0 {name=l95 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M81 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the
cascodes off,
as M80} 510 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -100 0 0 {name=l96 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=M82 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds M76 off,
as M80} 420 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -560 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 580 -560 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 620 -530 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -250 0 0 {name=M83 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds M13, M14
off, as M80} 540 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -250 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 720 -250 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 760 -220 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -1180 3 0 {name=M84 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cuts the output stage and the dac
while off, the gate line is left free
so the loop wakes near its
running state; wide for a few mV} 940 -1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -1160 0 0 {name=l103 lab=enb}
N 120 -1200 120 -1130 {lab=vdd}
N 120 -1100 140 -1100 {lab=vdd}
N 140 -1200 140 -1100 {lab=vdd}
N 240 -1200 240 -1130 {lab=vdd}
N 240 -1100 260 -1100 {lab=vdd}
N 260 -1200 260 -1100 {lab=vdd}
N 480 -1200 480 -1130 {lab=vdd}
N 480 -1100 500 -1100 {lab=vdd}
N 500 -1200 500 -1100 {lab=vdd}
N 80 -1100 80 -1070 {lab=vbp}
N 80 -1070 120 -1070 {lab=vbp}
N 200 -1100 200 -1070 {lab=vpc}
N 200 -1070 240 -1070 {lab=vpc}
N 120 -1070 120 -1060 {lab=vbp}
N 120 -1060 120 -900 {lab=vbp}
N 120 -900 120 -130 {lab=vbp}
N 240 -1070 240 -1040 {lab=vpc}
N 240 -1040 240 -900 {lab=vpc}
N 240 -900 240 -660 {lab=vpc}
N 240 -660 240 -130 {lab=vpc}
N 480 -1070 480 -900 {lab=vnc}
N 480 -900 480 -460 {lab=vnc}
N 480 -460 480 -160 {lab=vnc}
N 480 -160 480 -130 {lab=vnc}
N 440 -1100 440 -1060 {lab=vbp}
N 120 -1060 440 -1060 {lab=vbp}
N 440 -1060 660 -1060 {lab=vbp}
N 240 -660 660 -660 {lab=vpc}
N 480 -460 660 -460 {lab=vnc}
N 0 -70 0 0 {lab=vss}
N 0 -100 20 -100 {lab=vss}
N 20 -100 20 0 {lab=vss}
N 120 -70 120 0 {lab=vss}
N 120 -100 140 -100 {lab=vss}
N 140 -100 140 0 {lab=vss}
N 240 -70 240 0 {lab=vss}
N 240 -100 260 -100 {lab=vss}
N 260 -100 260 0 {lab=vss}
N 480 -70 480 0 {lab=vss}
N 480 -100 500 -100 {lab=vss}
N 500 -100 500 0 {lab=vss}
N -40 -160 -40 -100 {lab=ibias}
N 0 -160 0 -130 {lab=ibias}
N 80 -160 80 -100 {lab=ibias}
N 200 -160 200 -100 {lab=ibias}
N -240 -160 -160 -160 {lab=ibias}
N -160 -160 -40 -160 {lab=ibias}
N -40 -160 0 -160 {lab=ibias}
N 0 -160 80 -160 {lab=ibias}
N 80 -160 200 -160 {lab=ibias}
N 440 -130 440 -100 {lab=vnc}
N 440 -130 480 -130 {lab=vnc}
N 700 -1200 700 -1130 {lab=vdd}
N 700 -1100 720 -1100 {lab=vdd}
N 720 -1200 720 -1100 {lab=vdd}
N 1000 -1200 1000 -1130 {lab=vdd}
N 1000 -1100 1020 -1100 {lab=vdd}
N 1020 -1200 1020 -1100 {lab=vdd}
N 660 -1100 660 -1060 {lab=vbp}
N 660 -1060 960 -1060 {lab=vbp}
N 960 -1100 960 -1060 {lab=vbp}
N 700 -1070 700 -1030 {lab=folda}
N 700 -1030 700 -900 {lab=folda}
N 700 -900 700 -730 {lab=folda}
N 1000 -1070 1000 -1030 {lab=foldb}
N 1000 -1030 1000 -900 {lab=foldb}
N 1000 -900 1000 -730 {lab=foldb}
N 800 -980 820 -980 {lab=vss}
N 900 -980 920 -980 {lab=vss}
N 800 -1030 800 -1010 {lab=folda}
N 700 -1030 800 -1030 {lab=folda}
N 900 -1030 900 -1010 {lab=foldb}
N 900 -1030 1000 -1030 {lab=foldb}
N 800 -950 800 -920 {lab=tail}
N 800 -920 850 -920 {lab=tail}
N 850 -920 870 -920 {lab=tail}
N 870 -920 900 -920 {lab=tail}
N 900 -950 900 -920 {lab=tail}
N 850 -860 870 -860 {lab=vss}
N 850 -920 850 -890 {lab=tail}
N 700 -700 720 -700 {lab=vdd}
N 1000 -700 1020 -700 {lab=vdd}
N 660 -700 660 -660 {lab=vpc}
N 660 -660 960 -660 {lab=vpc}
N 960 -700 960 -660 {lab=vpc}
N 700 -670 700 -640 {lab=mirror}
N 700 -640 700 -600 {lab=mirror}
N 700 -600 700 -580 {lab=mirror}
N 700 -580 700 -530 {lab=mirror}
N 1000 -670 1000 -640 {lab=gate}
N 1000 -640 1000 -600 {lab=gate}
N 1000 -600 1000 -530 {lab=gate}
N 700 -500 720 -500 {lab=vss}
N 1000 -500 1020 -500 {lab=vss}
N 660 -500 660 -460 {lab=vnc}
N 660 -460 960 -460 {lab=vnc}
N 960 -500 960 -460 {lab=vnc}
N 700 -470 700 -400 {lab=sinka}
N 700 -400 700 -130 {lab=sinka}
N 1000 -470 1000 -400 {lab=sinkb}
N 1000 -400 1000 -130 {lab=sinkb}
N 700 -70 700 0 {lab=vss}
N 700 -100 720 -100 {lab=vss}
N 720 -100 720 0 {lab=vss}
N 1000 -70 1000 0 {lab=vss}
N 1000 -100 1020 -100 {lab=vss}
N 1020 -100 1020 0 {lab=vss}
N 660 -140 660 -100 {lab=shifted}
N 660 -140 800 -140 {lab=shifted}
N 800 -140 960 -140 {lab=shifted}
N 960 -140 960 -100 {lab=shifted}
N 800 -580 820 -580 {lab=vss}
N 700 -580 760 -580 {lab=mirror}
N 800 -550 800 -400 {lab=shifted}
N 800 -400 800 -300 {lab=shifted}
N 800 -300 800 -140 {lab=shifted}
N 880 -250 900 -250 {lab=vss}
N 880 -300 880 -280 {lab=shifted}
N 800 -300 880 -300 {lab=shifted}
N 1200 -1200 1200 -1130 {lab=vdds}
N 1200 -1100 1220 -1100 {lab=vdd}
N 1000 -600 1120 -600 {lab=gate}
N 1120 -1060 1120 -600 {lab=gate}
N 1120 -1060 1160 -1060 {lab=gate}
N 1160 -1060 1300 -1060 {lab=gate}
N 1300 -1060 1540 -1060 {lab=gate}
N 1540 -1060 1780 -1060 {lab=gate}
N 1780 -1060 2020 -1060 {lab=gate}
N 2020 -1060 2260 -1060 {lab=gate}
N 2260 -1060 2500 -1060 {lab=gate}
N 1160 -1100 1160 -1060 {lab=gate}
N 1200 -1070 1200 -500 {lab=vr}
N 1200 -500 1200 -240 {lab=vr}
N 1200 -240 1200 -130 {lab=vr}
N 1200 -70 1200 0 {lab=vss}
N 1120 -600 1120 -430 {lab=gate}
N 1120 -370 1120 -350 {lab=zero}
N 1120 -350 1120 -330 {lab=zero}
N 1120 -270 1120 -240 {lab=vr}
N 1120 -240 1200 -240 {lab=vr}
N 1200 -500 1260 -500 {lab=vr}
N 1340 -1200 1340 -1130 {lab=vdds}
N 1340 -1100 1360 -1100 {lab=vdd}
N 1300 -1100 1300 -1060 {lab=gate}
N 1340 -1070 1340 -960 {lab=leg}
N 1340 -960 1340 -930 {lab=leg}
N 1340 -900 1360 -900 {lab=vdd}
N 1340 -870 1340 -820 {lab=itrim}
N 1580 -1200 1580 -1130 {lab=vdds}
N 1580 -1100 1600 -1100 {lab=vdd}
N 1540 -1100 1540 -1060 {lab=gate}
N 1580 -1070 1580 -1000 {lab=leg4}
N 1580 -1000 1580 -960 {lab=leg4}
N 1580 -960 1580 -930 {lab=leg4}
N 1580 -1000 1700 -1000 {lab=leg4}
N 1700 -1000 1700 -930 {lab=leg4}
N 1580 -900 1600 -900 {lab=vdd}
N 1700 -900 1720 -900 {lab=vdd}
N 1580 -870 1580 -820 {lab=itrim}
N 1700 -870 1700 -780 {lab=dump}
N 1640 -600 1660 -600 {lab=vdd}
N 1640 -450 1660 -450 {lab=vss}
N 1600 -600 1600 -450 {lab=trim4}
N 1600 -450 1600 -300 {lab=trim4}
N 1600 -660 1600 -600 {lab=trim4}
N 1600 -660 1660 -660 {lab=trim4}
N 1660 -900 1660 -660 {lab=trim4}
N 1640 -570 1640 -520 {lab=trimb4}
N 1640 -520 1640 -480 {lab=trimb4}
N 1540 -520 1640 -520 {lab=trimb4}
N 1540 -900 1540 -700 {lab=trimb4}
N 1540 -700 1540 -520 {lab=trimb4}
N 1820 -1200 1820 -1130 {lab=vdds}
N 1820 -1100 1840 -1100 {lab=vdd}
N 1780 -1100 1780 -1060 {lab=gate}
N 1820 -1070 1820 -1000 {lab=leg3}
N 1820 -1000 1820 -960 {lab=leg3}
N 1820 -960 1820 -930 {lab=leg3}
N 1820 -1000 1940 -1000 {lab=leg3}
N 1940 -1000 1940 -930 {lab=leg3}
N 1820 -900 1840 -900 {lab=vdd}
N 1940 -900 1960 -900 {lab=vdd}
N 1820 -870 1820 -820 {lab=itrim}
N 1940 -870 1940 -780 {lab=dump}
N 1880 -600 1900 -600 {lab=vdd}
N 1880 -450 1900 -450 {lab=vss}
N 1840 -600 1840 -450 {lab=trim3}
N 1840 -450 1840 -300 {lab=trim3}
N 1840 -660 1840 -600 {lab=trim3}
N 1840 -660 1900 -660 {lab=trim3}
N 1900 -900 1900 -660 {lab=trim3}
N 1880 -570 1880 -520 {lab=trimb3}
N 1880 -520 1880 -480 {lab=trimb3}
N 1780 -520 1880 -520 {lab=trimb3}
N 1780 -900 1780 -700 {lab=trimb3}
N 1780 -700 1780 -520 {lab=trimb3}
N 2060 -1200 2060 -1130 {lab=vdds}
N 2060 -1100 2080 -1100 {lab=vdd}
N 2020 -1100 2020 -1060 {lab=gate}
N 2060 -1070 2060 -1000 {lab=leg2}
N 2060 -1000 2060 -960 {lab=leg2}
N 2060 -960 2060 -930 {lab=leg2}
N 2060 -1000 2180 -1000 {lab=leg2}
N 2180 -1000 2180 -930 {lab=leg2}
N 2060 -900 2080 -900 {lab=vdd}
N 2180 -900 2200 -900 {lab=vdd}
N 2060 -870 2060 -820 {lab=itrim}
N 2180 -870 2180 -780 {lab=dump}
N 2120 -600 2140 -600 {lab=vdd}
N 2120 -450 2140 -450 {lab=vss}
N 2080 -600 2080 -450 {lab=trim2}
N 2080 -450 2080 -300 {lab=trim2}
N 2080 -660 2080 -600 {lab=trim2}
N 2080 -660 2140 -660 {lab=trim2}
N 2140 -900 2140 -660 {lab=trim2}
N 2120 -570 2120 -520 {lab=trimb2}
N 2120 -520 2120 -480 {lab=trimb2}
N 2020 -520 2120 -520 {lab=trimb2}
N 2020 -900 2020 -700 {lab=trimb2}
N 2020 -700 2020 -520 {lab=trimb2}
N 2300 -1200 2300 -1130 {lab=vdds}
N 2300 -1100 2320 -1100 {lab=vdd}
N 2260 -1100 2260 -1060 {lab=gate}
N 2300 -1070 2300 -1000 {lab=leg1}
N 2300 -1000 2300 -960 {lab=leg1}
N 2300 -960 2300 -930 {lab=leg1}
N 2300 -1000 2420 -1000 {lab=leg1}
N 2420 -1000 2420 -930 {lab=leg1}
N 2300 -900 2320 -900 {lab=vdd}
N 2420 -900 2440 -900 {lab=vdd}
N 2300 -870 2300 -820 {lab=itrim}
N 2420 -870 2420 -780 {lab=dump}
N 2360 -600 2380 -600 {lab=vdd}
N 2360 -450 2380 -450 {lab=vss}
N 2320 -600 2320 -450 {lab=trim1}
N 2320 -450 2320 -300 {lab=trim1}
N 2320 -660 2320 -600 {lab=trim1}
N 2320 -660 2380 -660 {lab=trim1}
N 2380 -900 2380 -660 {lab=trim1}
N 2360 -570 2360 -520 {lab=trimb1}
N 2360 -520 2360 -480 {lab=trimb1}
N 2260 -520 2360 -520 {lab=trimb1}
N 2260 -900 2260 -700 {lab=trimb1}
N 2260 -700 2260 -520 {lab=trimb1}
N 2540 -1200 2540 -1130 {lab=vdds}
N 2540 -1100 2560 -1100 {lab=vdd}
N 2500 -1100 2500 -1060 {lab=gate}
N 2540 -1070 2540 -1000 {lab=leg0}
N 2540 -1000 2540 -960 {lab=leg0}
N 2540 -960 2540 -930 {lab=leg0}
N 2540 -1000 2660 -1000 {lab=leg0}
N 2660 -1000 2660 -930 {lab=leg0}
N 2540 -900 2560 -900 {lab=vdd}
N 2660 -900 2680 -900 {lab=vdd}
N 2540 -870 2540 -820 {lab=itrim}
N 2660 -870 2660 -780 {lab=dump}
N 2600 -600 2620 -600 {lab=vdd}
N 2600 -450 2620 -450 {lab=vss}
N 2560 -600 2560 -450 {lab=trim0}
N 2560 -450 2560 -300 {lab=trim0}
N 2560 -660 2560 -600 {lab=trim0}
N 2560 -660 2620 -660 {lab=trim0}
N 2620 -900 2620 -660 {lab=trim0}
N 2600 -570 2600 -520 {lab=trimb0}
N 2600 -520 2600 -480 {lab=trimb0}
N 2500 -520 2600 -520 {lab=trimb0}
N 2500 -900 2500 -700 {lab=trimb0}
N 2500 -700 2500 -520 {lab=trimb0}
N 1340 -820 1580 -820 {lab=itrim}
N 1580 -820 1820 -820 {lab=itrim}
N 1820 -820 2060 -820 {lab=itrim}
N 2060 -820 2300 -820 {lab=itrim}
N 2300 -820 2540 -820 {lab=itrim}
N 2540 -820 2920 -820 {lab=itrim}
N 1700 -780 1940 -780 {lab=dump}
N 1940 -780 2180 -780 {lab=dump}
N 2180 -780 2200 -780 {lab=dump}
N 2200 -780 2420 -780 {lab=dump}
N 2420 -780 2660 -780 {lab=dump}
N 2660 -780 2780 -780 {lab=dump}
N 2780 -780 2780 -730 {lab=dump}
N 2780 -700 2800 -700 {lab=vss}
N 2740 -730 2740 -700 {lab=dump}
N 2740 -730 2780 -730 {lab=dump}
N -240 -1200 0 -1200 {lab=vdd}
N 0 -1200 20 -1200 {lab=vdd}
N 20 -1200 120 -1200 {lab=vdd}
N 120 -1200 140 -1200 {lab=vdd}
N 140 -1200 240 -1200 {lab=vdd}
N 240 -1200 260 -1200 {lab=vdd}
N 260 -1200 360 -1200 {lab=vdd}
N 360 -1200 380 -1200 {lab=vdd}
N 380 -1200 480 -1200 {lab=vdd}
N 480 -1200 500 -1200 {lab=vdd}
N 500 -1200 700 -1200 {lab=vdd}
N 700 -1200 720 -1200 {lab=vdd}
N 720 -1200 1000 -1200 {lab=vdd}
N 1000 -1200 1020 -1200 {lab=vdd}
N 1020 -1200 1050 -1200 {lab=vdd}
N 1050 -1200 1070 -1200 {lab=vdd}
N 1130 -1200 1200 -1200 {lab=vdds}
N 1200 -1200 1340 -1200 {lab=vdds}
N 1340 -1200 1580 -1200 {lab=vdds}
N 1580 -1200 1600 -1200 {lab=vdds}
N 1600 -1200 1820 -1200 {lab=vdds}
N 1820 -1200 2060 -1200 {lab=vdds}
N 2060 -1200 2300 -1200 {lab=vdds}
N 2300 -1200 2540 -1200 {lab=vdds}
N 2540 -1200 2580 -1200 {lab=vdds}
N -240 0 -160 0 {lab=vss}
N -160 0 -140 0 {lab=vss}
N -140 0 0 0 {lab=vss}
N 0 0 20 0 {lab=vss}
N 20 0 120 0 {lab=vss}
N 120 0 140 0 {lab=vss}
N 140 0 240 0 {lab=vss}
N 240 0 260 0 {lab=vss}
N 260 0 480 0 {lab=vss}
N 480 0 500 0 {lab=vss}
N 500 0 580 0 {lab=vss}
N 580 0 600 0 {lab=vss}
N 600 0 700 0 {lab=vss}
N 700 0 720 0 {lab=vss}
N 720 0 1000 0 {lab=vss}
N 1000 0 1020 0 {lab=vss}
N 1020 0 1200 0 {lab=vss}
N 0 -1200 0 -1130 {lab=vdd}
N 0 -1100 20 -1100 {lab=vdd}
N 20 -1200 20 -1100 {lab=vdd}
N 0 -1070 0 -1060 {lab=vbp}
N 0 -1060 120 -1060 {lab=vbp}
N 360 -1200 360 -1130 {lab=vdd}
N 360 -1100 380 -1100 {lab=vdd}
N 380 -1200 380 -1100 {lab=vdd}
N 360 -1070 360 -1040 {lab=vpc}
N 240 -1040 360 -1040 {lab=vpc}
N -160 -70 -160 0 {lab=vss}
N -160 -100 -140 -100 {lab=vss}
N -140 -100 -140 0 {lab=vss}
N -160 -160 -160 -130 {lab=ibias}
N 580 -70 580 0 {lab=vss}
N 580 -100 600 -100 {lab=vss}
N 600 -100 600 0 {lab=vss}
N 580 -160 580 -130 {lab=vnc}
N 480 -160 580 -160 {lab=vnc}
N 620 -560 640 -560 {lab=vss}
N 620 -600 620 -590 {lab=mirror}
N 620 -600 700 -600 {lab=mirror}
N 760 -250 780 -250 {lab=vss}
N 760 -300 760 -280 {lab=shifted}
N 760 -300 800 -300 {lab=shifted}
N 1100 -1230 1100 -1200 {lab=vdd}
N 1050 -1230 1100 -1230 {lab=vdd}
N 1050 -1230 1050 -1200 {lab=vdd}
C {iopin.sym} -500 -1400 0 0 {name=p104 lab=vdd}
C {iopin.sym} -500 -1370 0 0 {name=p105 lab=vss}
C {ipin.sym} -500 -1340 0 0 {name=p106 lab=vslope}
C {ipin.sym} -500 -1310 0 0 {name=p107 lab=fb}
C {iopin.sym} -500 -1280 0 0 {name=p108 lab=vr}
C {ipin.sym} -500 -1250 0 0 {name=p109 lab=ibias}
C {ipin.sym} -500 -1220 0 0 {name=p110 lab=trim4}
C {ipin.sym} -500 -1190 0 0 {name=p111 lab=trim3}
C {ipin.sym} -500 -1160 0 0 {name=p112 lab=trim2}
C {ipin.sym} -500 -1130 0 0 {name=p113 lab=trim1}
C {ipin.sym} -500 -1100 0 0 {name=p114 lab=trim0}
C {opin.sym} -500 -1070 0 0 {name=p115 lab=itrim}
C {ipin.sym} -500 -1040 0 0 {name=p116 lab=en}
C {ipin.sym} -500 -1010 0 0 {name=p117 lab=enb}
