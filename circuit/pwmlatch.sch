v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -260 20 -260 {}
N 20 -260 60 -260 {}
N 20 -260 20 -100 {}
N 20 -100 240 -100 {}
N 140 -260 180 -260 {}
N 180 -260 240 -260 {}
N -100 -160 40 -160 {}
N 40 -160 200 -160 {}
N 200 -220 200 -160 {}
N 200 -220 240 -220 {}
N 40 -160 40 -60 {}
N 40 -60 60 -60 {}
N 140 -60 180 -60 {}
N 180 -60 240 -60 {}
N 360 -240 380 -240 {}
N 380 -260 380 -240 {}
N 380 -260 440 -260 {}
N 360 -80 380 -80 {}
N 380 -80 380 -60 {}
N 380 -60 440 -60 {}
N 560 -240 600 -240 {}
N 600 -240 600 -180 {}
N 420 -180 600 -180 {}
N 420 -180 420 -100 {}
N 420 -100 440 -100 {}
N 560 -80 620 -80 {}
N 620 -140 620 -80 {}
N 400 -140 620 -140 {}
N 400 -220 400 -140 {}
N 400 -220 440 -220 {}
N 200 -320 200 -220 {}
N 200 -320 680 -320 {}
N 680 -320 680 -220 {}
N 680 -220 720 -220 {}
N 600 -180 720 -180 {}
N 590 100 660 100 {}
N 660 -140 660 100 {}
N 660 -140 720 -140 {}
N 390 100 410 100 {}
N 390 140 410 140 {}
N 370 120 410 120 {}
N 390 300 410 300 {}
N 390 340 410 340 {}
N 370 320 410 320 {}
N 590 300 660 300 {}
N 660 300 660 320 {}
N 660 320 740 320 {}
N 720 280 740 280 {}
N 860 300 890 300 {}
N 890 300 920 300 {}
N 890 300 890 380 {}
N 890 380 1060 380 {}
N 1000 300 1060 300 {}
N 220 560 240 560 {}
N 220 600 240 600 {}
N 390 520 410 520 {}
N 360 580 380 580 {}
N 380 560 380 580 {}
N 380 560 410 560 {}
N 370 540 410 540 {}
N 690 520 710 520 {}
N 690 560 690 620 {}
N 690 560 710 560 {}
N 990 520 1010 520 {}
N 990 560 990 620 {}
N 990 560 1010 560 {}
N 590 520 640 520 {}
N 640 520 640 620 {}
N 640 620 690 620 {}
N 690 620 990 620 {}
N 890 520 920 520 {}
N 920 520 920 660 {}
N 720 660 920 660 {}
N 720 660 720 680 {}
N 720 680 740 680 {}
N 890 540 940 540 {}
N 940 540 940 680 {}
N 940 680 1040 680 {}
N 1190 540 1220 540 {}
N 1220 540 1220 740 {}
N 1020 740 1220 740 {}
N 720 740 1020 740 {}
N 720 720 720 740 {}
N 720 720 740 720 {}
N 1020 720 1020 740 {}
N 1020 720 1040 720 {}
N 860 700 880 700 {}
N 880 700 880 760 {}
N 660 760 880 760 {}
N 660 540 660 760 {}
N 660 540 710 540 {}
N 1160 700 1240 700 {}
N 1240 700 1240 780 {}
N 970 780 1240 780 {}
N 970 540 970 780 {}
N 970 540 1010 540 {}
N 1320 500 1340 500 {}
N 1320 540 1340 540 {}
N 1190 520 1300 520 {}
N 1300 520 1300 580 {}
N 1300 580 1340 580 {}
N 1460 540 1480 540 {}
N 1480 540 1520 540 {}
N 1600 540 1660 540 {}
N 800 -200 900 -200 {}
N 900 -220 900 -200 {}
N 900 -220 940 -220 {}
N 920 -180 940 -180 {}
N 920 -140 940 -140 {}
N 1060 -180 1100 -180 {}
N 1100 -180 1160 -180 {}
N 1240 -180 1300 -180 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -260 0 0 {name=X1 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -60 0 0 {name=X2 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -240 0 0 {name=X3 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 -80 0 0 {name=X4 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -240 0 0 {name=X5 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 500 -80 0 0 {name=X6 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_mux2_1.sym} 760 -200 0 0 {name=X7 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 120 0 0 {name=X8 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 320 0 0 {name=X9 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 800 300 0 0 {name=X10 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 300 0 0 {name=X11 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 300 580 0 0 {name=X12 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 540 0 0 {name=X13 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 800 540 0 0 {name=X14 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1100 540 0 0 {name=X15 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 800 700 0 0 {name=X16 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1100 700 0 0 {name=X17 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1400 540 0 0 {name=X18 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1560 540 0 0 {name=X19 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 -180 0 0 {name=X20 VDD=vdd VSS=vss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 -180 0 0 {name=X21 VDD=vdd VSS=vss prefix=sg13g2_}
T {latch} 0 -420 0 0 0.3 0.3 {}
T {mode} 280 40 0 0 0.3 0.3 {}
T {output} 900 -420 0 0 0.3 0.3 {}
T {enables} 280 220 0 0 0.3 0.3 {}
T {wake counter} 280 440 0 0 0.3 0.3 {}
T {smallest, clk to two gates and the flops} 60 -310 0 0 0.15 0.15 {}
T {smallest, one gate load} 60 -30 0 0 0.15 0.15 {}
T {set, clk low and cmp high, smallest} 250 -300 0 0 0.15 0.15 {}
T {reset, clk high and cmp low, smallest} 250 -30 0 0 0.15 0.15 {}
C {lab_pin.sym} -100 -260 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_wire.sym} 180 -260 0 0 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -100 -160 0 0 {name=l3 sig_type=std_logic lab=cmp}
C {lab_wire.sym} 180 -60 0 0 {name=l4 sig_type=std_logic lab=cmpb}
T {set side of the pair, smallest} 450 -300 0 0 0.15 0.15 {}
T {reset side of the pair, smallest} 450 -30 0 0 0.15 0.15 {}
C {lab_wire.sym} 380 -260 0 0 {name=l5 sig_type=std_logic lab=setb}
C {lab_wire.sym} 380 -60 0 0 {name=l6 sig_type=std_logic lab=resetb}
C {lab_wire.sym} 600 -240 0 0 {name=l7 sig_type=std_logic lab=held}
C {lab_wire.sym} 620 -80 0 0 {name=l8 sig_type=std_logic lab=heldb}
T {smallest mux, one gate load} 720 -250 0 0 0.15 0.15 {}
C {lab_wire.sym} 800 -200 0 0 {name=l9 sig_type=std_logic lab=selected}
T {smallest flop with reset, latch at the clk fall} 420 160 0 0 0.15 0.15 {}
C {lab_wire.sym} 660 100 0 0 {name=l10 sig_type=std_logic lab=mode}
C {noconn.sym} 590 120 0 1 {name=l11}
C {lab_pin.sym} 390 100 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 390 140 0 0 {name=l13 sig_type=std_logic lab=up}
C {lab_pin.sym} 370 120 0 0 {name=l14 sig_type=std_logic lab=latch}
T {smallest flop with reset, holds en to the clk fall} 420 360 0 0 0.15 0.15 {}
C {noconn.sym} 590 320 0 1 {name=l15}
C {lab_pin.sym} 390 300 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 390 340 0 0 {name=l17 sig_type=std_logic lab=up}
C {lab_pin.sym} 370 320 0 0 {name=l18 sig_type=std_logic lab=en}
T {smallest, onb drives switch gates only} 750 350 0 0 0.15 0.15 {}
T {smallest, on drives switch gates only} 920 350 0 0 0.15 0.15 {}
C {lab_wire.sym} 660 320 0 0 {name=l19 sig_type=std_logic lab=en_held}
C {lab_pin.sym} 720 280 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 1060 380 0 1 {name=l21 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1060 300 0 1 {name=l22 sig_type=std_logic lab=on}
T {smallest, clears while onb is high or up is low} 250 630 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 560 0 0 {name=l23 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 600 0 0 {name=l24 sig_type=std_logic lab=up}
T {smallest flop, arms the count past the start-up runts} 420 600 0 0 0.15 0.15 {}
C {noconn.sym} 590 540 0 1 {name=l25}
C {lab_pin.sym} 390 520 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_wire.sym} 380 580 0 0 {name=l27 sig_type=std_logic lab=awake}
C {lab_pin.sym} 370 540 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {smallest flop, low bit} 760 600 0 0 0.15 0.15 {}
T {smallest flop, high bit} 1060 600 0 0 0.15 0.15 {}
C {lab_pin.sym} 690 520 0 0 {name=l29 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 990 520 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_wire.sym} 640 620 0 0 {name=l31 sig_type=std_logic lab=armed}
T {smallest, low bit toggles until three} 750 750 0 0 0.15 0.15 {}
T {smallest, high bit sets and stays} 1050 750 0 0 0.15 0.15 {}
C {lab_wire.sym} 920 520 0 0 {name=l32 sig_type=std_logic lab=count0}
C {lab_wire.sym} 940 540 0 0 {name=l33 sig_type=std_logic lab=count0_b}
C {lab_wire.sym} 1220 540 0 0 {name=l34 sig_type=std_logic lab=count1_b}
C {lab_wire.sym} 660 760 0 0 {name=l35 sig_type=std_logic lab=next0}
C {lab_wire.sym} 970 780 0 0 {name=l36 sig_type=std_logic lab=next1}
T {smallest, clk while the count is three} 1350 610 0 0 0.15 0.15 {}
T {inv_2 as for pwm, drives the clk pin} 1520 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 500 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 540 0 0 {name=l38 sig_type=std_logic lab=count0}
C {lab_wire.sym} 1300 520 0 0 {name=l39 sig_type=std_logic lab=count1}
C {lab_wire.sym} 1480 540 0 0 {name=l40 sig_type=std_logic lab=clk_enabled_b}
C {lab_pin.sym} 1660 540 0 1 {name=l41 sig_type=std_logic lab=gated_clk}
T {smallest, pwm low until the count is three} 950 -250 0 0 0.15 0.15 {}
T {inv_2 drives the pin, inv_1 and 20 fF} 1150 -230 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 -180 0 0 {name=l42 sig_type=std_logic lab=count0}
C {lab_pin.sym} 920 -140 0 0 {name=l43 sig_type=std_logic lab=count1}
C {lab_wire.sym} 1100 -180 0 0 {name=l44 sig_type=std_logic lab=pwm_b}
C {lab_pin.sym} 1300 -180 0 1 {name=l45 sig_type=std_logic lab=pwm}
C {iopin.sym} -300 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -380 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=latch}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=cmp}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=clk}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=up}
C {opin.sym} -300 -180 0 0 {name=p8 lab=pwm}
C {opin.sym} -300 -140 0 0 {name=p9 lab=on}
C {opin.sym} -300 -100 0 0 {name=p10 lab=onb}
C {opin.sym} -300 -60 0 0 {name=p11 lab=gated_clk}
