v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 300 100 300 {}
N 100 300 100 330 {}
N 100 330 120 330 {}
N 120 330 120 460 {}
N 420 300 440 300 {}
N 440 300 440 330 {}
N 440 330 420 330 {}
N 420 330 420 460 {}
N 160 300 200 300 {}
N 200 300 380 300 {}
N 200 300 200 240 {}
N 200 240 120 240 {}
N 120 270 120 240 {}
N 120 240 120 200 {}
N 420 -380 440 -380 {}
N 440 -380 440 -410 {}
N 440 -410 420 -410 {}
N 420 -410 420 -460 {}
N 380 -380 360 -380 {}
N 360 -380 360 -300 {}
N 360 -300 420 -300 {}
N 420 -350 420 -300 {}
N 420 -300 420 270 {}
N 720 300 740 300 {}
N 740 300 740 330 {}
N 740 330 720 330 {}
N 720 330 720 460 {}
N 680 300 660 300 {}
N 720 -380 740 -380 {}
N 740 -380 740 -410 {}
N 740 -410 720 -410 {}
N 720 -410 720 -460 {}
N 680 -380 660 -380 {}
N 660 -380 660 -320 {}
N 660 -320 720 -320 {}
N 720 -350 720 -320 {}
N 720 -130 720 0 {}
N 720 0 720 270 {}
N 720 0 870 0 {}
N 20 300 40 300 {}
N 40 300 40 330 {}
N 40 330 20 330 {}
N 20 330 20 460 {}
N 20 270 20 200 {}
N -20 300 -40 300 {}
N 570 -380 590 -380 {}
N 590 -380 590 -410 {}
N 590 -410 570 -410 {}
N 570 -410 570 -460 {}
N 570 -350 570 -300 {}
N 570 -300 420 -300 {}
N 530 -380 510 -380 {}
N 870 -380 890 -380 {}
N 890 -380 890 -410 {}
N 890 -410 870 -410 {}
N 870 -410 870 -460 {}
N 870 -350 870 0 {}
N 830 -380 810 -380 {}
N 1420 320 1440 320 {}
N 1440 320 1440 350 {}
N 1440 350 1420 350 {}
N 1420 350 1420 460 {}
N 1420 180 1440 180 {}
N 1420 210 1420 250 {}
N 1420 250 1420 290 {}
N 1380 320 1360 320 {}
N 1360 320 1360 250 {}
N 1360 250 1420 250 {}
N 1100 100 1420 100 {}
N 1420 100 1420 120 {}
N 1420 120 1420 150 {}
N 1380 180 1360 180 {}
N 1360 180 1360 120 {}
N 1360 120 1420 120 {}
N 1720 320 1740 320 {}
N 1740 320 1740 350 {}
N 1740 350 1720 350 {}
N 1720 350 1720 460 {}
N 1720 180 1740 180 {}
N 1420 120 1660 120 {}
N 1660 120 1660 180 {}
N 1660 180 1680 180 {}
N 1660 120 1960 120 {}
N 1960 120 1960 180 {}
N 1420 250 1660 250 {}
N 1660 250 1660 320 {}
N 1660 320 1680 320 {}
N 1660 250 1960 250 {}
N 1960 250 1960 320 {}
N 2020 320 2040 320 {}
N 2040 320 2040 350 {}
N 2040 350 2020 350 {}
N 2020 350 2020 460 {}
N 2020 180 2040 180 {}
N 1960 180 1980 180 {}
N 1960 320 1980 320 {}
N 2020 -380 2040 -380 {}
N 2040 -380 2040 -410 {}
N 2040 -410 2020 -410 {}
N 2020 -410 2020 -460 {}
N 2020 -260 2040 -260 {}
N 2020 -230 2020 -180 {}
N 1980 -260 1980 -220 {}
N 1980 -380 1960 -380 {}
N 1960 -380 1960 -180 {}
N 1960 -180 2020 -180 {}
N 2020 -180 2260 -180 {}
N 2260 -180 2260 -380 {}
N 2260 -380 2280 -380 {}
N 2320 -380 2340 -380 {}
N 2340 -380 2340 -410 {}
N 2340 -410 2320 -410 {}
N 2320 -410 2320 -460 {}
N 2320 -260 2340 -260 {}
N 2280 -260 2280 -220 {}
N 1170 320 1190 320 {}
N 1190 320 1190 350 {}
N 1190 350 1170 350 {}
N 1170 350 1170 460 {}
N 1170 290 1170 250 {}
N 1170 250 1360 250 {}
N 1130 320 1110 320 {}
N 1720 -380 1740 -380 {}
N 1740 -380 1740 -410 {}
N 1740 -410 1720 -410 {}
N 1720 -410 1720 -460 {}
N 1720 -350 1720 -180 {}
N 1720 -180 1960 -180 {}
N 1680 -380 1660 -380 {}
N 2920 -100 2940 -100 {}
N 2720 -100 2740 -100 {}
N 2920 100 2940 100 {}
N 2720 100 2740 100 {}
N 2320 -230 2320 -160 {}
N 2320 -160 2720 -160 {}
N 2920 -160 2920 -130 {}
N 2720 -160 2720 -130 {}
N 2720 -70 2720 -40 {}
N 2720 70 2720 40 {}
N 1720 150 1720 90 {}
N 1720 90 2620 90 {}
N 2620 90 2620 160 {}
N 2620 160 2720 160 {}
N 2920 160 2920 130 {}
N 2720 160 2720 130 {}
N 2880 -100 2860 -100 {}
N 2860 -100 2860 0 {}
N 2860 0 2860 100 {}
N 2860 100 2880 100 {}
N 2860 0 2840 0 {}
N 2680 -100 2660 -100 {}
N 2660 -100 2660 0 {}
N 2660 0 2660 100 {}
N 2660 100 2680 100 {}
N 2660 0 2640 0 {}
N 2920 -70 2920 0 {}
N 2920 0 2920 70 {}
N 2920 0 3020 0 {}
N 3020 0 3100 0 {}
N 3100 0 3100 30 {}
N 3100 90 3100 130 {}
N 3100 130 3100 160 {}
N 3100 220 3100 460 {}
N 3100 130 3300 130 {}
N 3300 130 3400 130 {}
N 3300 300 3320 300 {}
N 3320 300 3320 330 {}
N 3320 330 3300 330 {}
N 3300 330 3300 460 {}
N 3300 270 3300 130 {}
N 3260 300 3240 300 {}
N 4150 200 4170 200 {}
N 4110 200 4090 200 {}
N 4020 0 4040 0 {}
N 4240 0 4220 0 {}
N 3980 0 3960 0 {}
N 4280 0 4300 0 {}
N 4020 -380 4040 -380 {}
N 4040 -380 4040 -410 {}
N 4040 -410 4020 -410 {}
N 4020 -410 4020 -460 {}
N 4240 -380 4220 -380 {}
N 4220 -380 4220 -410 {}
N 4220 -410 4240 -410 {}
N 4240 -410 4240 -460 {}
N 4520 -380 4540 -380 {}
N 4540 -380 4540 -410 {}
N 4540 -410 4520 -410 {}
N 4520 -410 4520 -460 {}
N 3720 -380 3700 -380 {}
N 3700 -380 3700 -410 {}
N 3700 -410 3720 -410 {}
N 3720 -410 3720 -460 {}
N 3720 180 3700 180 {}
N 3700 180 3700 210 {}
N 3700 210 3720 210 {}
N 3720 210 3720 460 {}
N 4520 180 4540 180 {}
N 4540 180 4540 210 {}
N 4540 210 4520 210 {}
N 4520 210 4520 460 {}
N 4020 -350 4020 -300 {}
N 3980 -380 3960 -380 {}
N 3960 -380 3960 -300 {}
N 3960 -300 4020 -300 {}
N 3760 -380 3960 -380 {}
N 4240 -350 4240 -300 {}
N 4280 -380 4300 -380 {}
N 4300 -380 4300 -300 {}
N 4300 -300 4240 -300 {}
N 4300 -380 4480 -380 {}
N 4020 30 4020 90 {}
N 4020 90 4150 90 {}
N 4150 90 4240 90 {}
N 4240 90 4240 30 {}
N 4150 90 4150 170 {}
N 3720 100 3720 150 {}
N 3760 180 3780 180 {}
N 3780 180 3780 100 {}
N 3780 100 3720 100 {}
N 3780 180 3780 400 {}
N 3780 400 4460 400 {}
N 4460 400 4460 180 {}
N 4460 180 4480 180 {}
N 4520 0 4520 150 {}
N 4150 320 4170 320 {}
N 4170 320 4170 350 {}
N 4170 350 4150 350 {}
N 4150 350 4150 460 {}
N 4110 320 4090 320 {}
N 4120 -200 4140 -200 {}
N 4140 -200 4140 -230 {}
N 4140 -230 4120 -230 {}
N 4120 -230 4120 -460 {}
N 4120 -170 4120 -150 {}
N 4120 -150 4020 -150 {}
N 4080 -200 4060 -200 {}
N 4180 -200 4160 -200 {}
N 4160 -200 4160 -230 {}
N 4160 -230 4180 -230 {}
N 4180 -230 4180 -460 {}
N 4180 -170 4180 -120 {}
N 4180 -120 4240 -120 {}
N 4220 -200 4220 -160 {}
N 4920 100 4940 100 {}
N 4940 100 4940 130 {}
N 4940 130 4920 130 {}
N 4920 130 4920 460 {}
N 4920 -100 4940 -100 {}
N 4940 -100 4940 -130 {}
N 4940 -130 4920 -130 {}
N 4920 -130 4920 -460 {}
N 4880 -100 4860 -100 {}
N 4860 -100 4860 0 {}
N 4860 0 4860 100 {}
N 4860 100 4880 100 {}
N 4920 -70 4920 0 {}
N 4920 0 4920 70 {}
N 5170 100 5190 100 {}
N 5190 100 5190 130 {}
N 5190 130 5170 130 {}
N 5170 130 5170 460 {}
N 5170 -100 5190 -100 {}
N 5190 -100 5190 -130 {}
N 5190 -130 5170 -130 {}
N 5170 -130 5170 -460 {}
N 5130 -100 5110 -100 {}
N 5110 -100 5110 0 {}
N 5110 0 5110 100 {}
N 5110 100 5130 100 {}
N 5170 -70 5170 0 {}
N 5170 0 5170 70 {}
N 4520 0 4720 0 {}
N 4720 0 4860 0 {}
N 5170 0 5220 0 {}
N 4720 180 4740 180 {}
N 4740 180 4740 210 {}
N 4740 210 4720 210 {}
N 4720 210 4720 460 {}
N 4720 150 4720 0 {}
N 4680 180 4660 180 {}
N 5950 -380 5970 -380 {}
N 5970 -380 5970 -410 {}
N 5970 -410 5950 -410 {}
N 5950 -410 5950 -460 {}
N 5910 -380 5890 -380 {}
N 6040 -150 6020 -150 {}
N 5820 -150 5840 -150 {}
N 5820 180 5800 180 {}
N 5800 180 5800 210 {}
N 5800 210 5820 210 {}
N 5820 210 5820 460 {}
N 6040 180 6060 180 {}
N 6060 180 6060 210 {}
N 6060 210 6040 210 {}
N 6040 210 6040 460 {}
N 6320 180 6340 180 {}
N 6340 180 6340 210 {}
N 6340 210 6320 210 {}
N 6320 210 6320 460 {}
N 6320 -380 6340 -380 {}
N 6340 -380 6340 -410 {}
N 6340 -410 6320 -410 {}
N 6320 -410 6320 -460 {}
N 6280 -380 6260 -380 {}
N 6080 -150 6100 -150 {}
N 5780 -150 5760 -150 {}
N 5950 -350 5950 -240 {}
N 5820 -180 5820 -240 {}
N 5820 -240 5950 -240 {}
N 5950 -240 6040 -240 {}
N 6040 -240 6040 -180 {}
N 5820 120 5820 150 {}
N 5860 180 5900 180 {}
N 5900 180 6000 180 {}
N 5900 180 5900 120 {}
N 5900 120 5820 120 {}
N 6040 60 6040 150 {}
N 6040 60 6260 60 {}
N 6260 60 6260 180 {}
N 6260 180 6280 180 {}
N 6320 0 6320 150 {}
N 6720 100 6740 100 {}
N 6740 100 6740 130 {}
N 6740 130 6720 130 {}
N 6720 130 6720 460 {}
N 6720 -100 6740 -100 {}
N 6740 -100 6740 -130 {}
N 6740 -130 6720 -130 {}
N 6720 -130 6720 -460 {}
N 6680 -100 6660 -100 {}
N 6660 -100 6660 0 {}
N 6660 0 6660 100 {}
N 6660 100 6680 100 {}
N 6720 -70 6720 0 {}
N 6720 0 6720 70 {}
N 6970 100 6990 100 {}
N 6990 100 6990 130 {}
N 6990 130 6970 130 {}
N 6970 130 6970 460 {}
N 6970 -100 6990 -100 {}
N 6990 -100 6990 -130 {}
N 6990 -130 6970 -130 {}
N 6970 -130 6970 -460 {}
N 6930 -100 6910 -100 {}
N 6910 -100 6910 0 {}
N 6910 0 6910 100 {}
N 6910 100 6930 100 {}
N 6970 -70 6970 0 {}
N 6970 0 6970 70 {}
N 6320 0 6520 0 {}
N 6520 0 6660 0 {}
N 6520 180 6540 180 {}
N 6540 180 6540 210 {}
N 6540 210 6520 210 {}
N 6520 210 6520 460 {}
N 6520 150 6520 0 {}
N 6480 180 6460 180 {}
N 7470 0 7490 0 {}
N 7470 120 7490 120 {}
N 7490 120 7490 150 {}
N 7490 150 7470 150 {}
N 7470 150 7470 460 {}
N 7470 -250 7490 -250 {}
N 7700 -250 7680 -250 {}
N 7470 -220 7470 -180 {}
N 7470 -180 7700 -180 {}
N 7700 -180 7700 -220 {}
N 7470 -180 7470 -30 {}
N 7470 -280 7470 -320 {}
N 7470 -320 7580 -320 {}
N 7580 -320 7700 -320 {}
N 7700 -320 7700 -280 {}
N 7430 -250 7410 -250 {}
N 7410 -250 7410 0 {}
N 7410 0 7430 0 {}
N 8370 0 8390 0 {}
N 8370 120 8390 120 {}
N 8390 120 8390 150 {}
N 8390 150 8370 150 {}
N 8370 150 8370 460 {}
N 8370 -250 8390 -250 {}
N 8600 -250 8580 -250 {}
N 8370 -220 8370 -180 {}
N 8370 -180 8600 -180 {}
N 8600 -180 8600 -220 {}
N 8370 -280 8370 -320 {}
N 8370 -320 8480 -320 {}
N 8480 -320 8600 -320 {}
N 8600 -320 8600 -280 {}
N 8330 -250 8310 -250 {}
N 8310 0 8330 0 {}
N 7870 -180 8310 -180 {}
N 8370 -120 8250 -120 {}
N 8250 240 7760 240 {}
N 7760 240 7390 240 {}
N 7390 240 7390 120 {}
N 7390 120 7430 120 {}
N 7740 -250 7760 -250 {}
N 7760 -250 7760 240 {}
N 8330 120 8290 120 {}
N 8640 -250 8660 -250 {}
N 7580 -400 7600 -400 {}
N 7600 -400 7600 -430 {}
N 7600 -430 7580 -430 {}
N 7580 -430 7580 -460 {}
N 7540 -400 7520 -400 {}
N 7870 0 7890 0 {}
N 7890 0 7890 30 {}
N 7890 30 7870 30 {}
N 7870 30 7870 460 {}
N 7870 -30 7870 -180 {}
N 7830 0 7810 0 {}
N 8480 -320 8480 -460 {}
N 8920 100 8940 100 {}
N 8940 100 8940 130 {}
N 8940 130 8920 130 {}
N 8920 130 8920 460 {}
N 8920 -100 8940 -100 {}
N 8940 -100 8940 -130 {}
N 8940 -130 8920 -130 {}
N 8920 -130 8920 -460 {}
N 8880 -100 8860 -100 {}
N 8860 -100 8860 0 {}
N 8860 0 8860 100 {}
N 8860 100 8880 100 {}
N 8920 -70 8920 0 {}
N 8920 0 8920 70 {}
N 9170 100 9190 100 {}
N 9190 100 9190 130 {}
N 9190 130 9170 130 {}
N 9170 130 9170 460 {}
N 9170 -100 9190 -100 {}
N 9190 -100 9190 -130 {}
N 9190 -130 9170 -130 {}
N 9170 -130 9170 -460 {}
N 9130 -100 9110 -100 {}
N 9110 -100 9110 0 {}
N 9110 0 9110 100 {}
N 9110 100 9130 100 {}
N 9170 -70 9170 0 {}
N 9170 0 9170 70 {}
N 8860 0 8840 0 {}
N 8920 0 9000 0 {}
N 9000 0 9110 0 {}
N 9000 0 9000 60 {}
N 9170 0 9300 0 {}
N -160 -460 420 -460 {}
N 420 -460 570 -460 {}
N 570 -460 720 -460 {}
N 720 -460 870 -460 {}
N 870 -460 1720 -460 {}
N 1720 -460 2020 -460 {}
N 2020 -460 2320 -460 {}
N 2320 -460 3720 -460 {}
N 3720 -460 4020 -460 {}
N 4020 -460 4120 -460 {}
N 4120 -460 4180 -460 {}
N 4180 -460 4240 -460 {}
N 4240 -460 4520 -460 {}
N 4520 -460 4920 -460 {}
N 4920 -460 5170 -460 {}
N 5170 -460 5950 -460 {}
N 5950 -460 6320 -460 {}
N 6320 -460 6720 -460 {}
N 6720 -460 6970 -460 {}
N 6970 -460 7580 -460 {}
N 7580 -460 8480 -460 {}
N 8480 -460 8920 -460 {}
N 8920 -460 9170 -460 {}
N 9170 -460 9360 -460 {}
N -160 460 20 460 {}
N 20 460 120 460 {}
N 120 460 420 460 {}
N 420 460 720 460 {}
N 720 460 1170 460 {}
N 1170 460 1420 460 {}
N 1420 460 1720 460 {}
N 1720 460 2020 460 {}
N 2020 460 3100 460 {}
N 3100 460 3300 460 {}
N 3300 460 3720 460 {}
N 3720 460 4150 460 {}
N 4150 460 4520 460 {}
N 4520 460 4720 460 {}
N 4720 460 4920 460 {}
N 4920 460 5170 460 {}
N 5170 460 5820 460 {}
N 5820 460 6040 460 {}
N 6040 460 6320 460 {}
N 6320 460 6520 460 {}
N 6520 460 6720 460 {}
N 6720 460 6970 460 {}
N 6970 460 7470 460 {}
N 7470 460 7870 460 {}
N 7870 460 8370 460 {}
N 8370 460 8920 460 {}
N 8920 460 9170 460 {}
N 9170 460 9360 460 {}
N 120 200 20 200 {}
N 20 200 -100 200 {}
N 720 -320 720 -250 {}
N 720 -250 720 -190 {}
N 1720 210 1720 270 {}
N 1720 270 1720 290 {}
N 2020 210 2020 270 {}
N 2020 270 2020 290 {}
N 2020 -350 2020 -320 {}
N 2020 -320 2020 -290 {}
N 2020 -180 2020 0 {}
N 2020 0 2020 150 {}
N 2320 -350 2320 -320 {}
N 2320 -320 2320 -290 {}
N 2720 -160 2820 -160 {}
N 2820 -160 2920 -160 {}
N 2720 160 2820 160 {}
N 2820 160 2920 160 {}
N 4020 -300 4020 -150 {}
N 4020 -150 4020 -30 {}
N 4240 -120 4240 -30 {}
N 3720 -350 3720 0 {}
N 3720 0 3720 100 {}
N 4520 -350 4520 -100 {}
N 4520 -100 4520 0 {}
N 4150 230 4150 260 {}
N 4150 260 4150 290 {}
N 4920 0 5050 0 {}
N 5050 0 5110 0 {}
N 5820 -120 5820 0 {}
N 5820 0 5820 120 {}
N 6040 -120 6040 0 {}
N 6040 0 6040 60 {}
N 6320 -350 6320 -100 {}
N 6320 -100 6320 0 {}
N 6720 0 6850 0 {}
N 6850 0 6910 0 {}
N 7470 30 7470 60 {}
N 7470 60 7470 90 {}
N 6970 0 7100 0 {}
N 7100 0 7410 0 {}
N 8370 30 8370 60 {}
N 8370 60 8370 90 {}
N 8370 -180 8370 -120 {}
N 8370 -120 8370 -30 {}
N 8310 -250 8310 -180 {}
N 8310 -180 8310 0 {}
N 7700 -180 7800 -180 {}
N 7800 -180 7870 -180 {}
N 8250 -120 8250 100 {}
N 8250 100 8250 240 {}
N 7580 -320 7580 -360 {}
N 7580 -360 7580 -370 {}
N 4240 -300 4240 -150 {}
N 4240 -150 4240 -120 {}
T {ibias diode, 1 uA, 4 um2: its
match sets the comparator delays} 150 340 0 0 0.15 0.15 {}
T {feeds pmos bias diode, length of
M20} 445 334 0 0 0.15 0.15 {}
T {pmos bias diode, 1 uA, 8 um2: its
match sets the vl comparator delay} 445 -346 0 0 0.15 0.15 {}
T {pmos cascode bias sink, 2 uA} 745 334 0 0 0.15 0.15 {}
T {replica of pmos cascode} 745 -346 0 0 0.15 0.15 {}
T {sets source vds near 0.2 V} 740 -150 0 0 0.15 0.15 {}
T {holds ibias off; short, since the
halo implant gives the least
leakage at minimum length} -160 340 0 0 0.15 0.15 {}
T {holds bias_p off, 1 um long for
little leakage} 595 -440 0 0 0.15 0.15 {}
T {holds the cascode bias off, 1 um
long for little leakage} 895 -440 0 0 0.15 0.15 {}
T {itrim diode, 1792 um2 for 0.1%
matching} 1445 354 0 0 0.15 0.15 {}
T {stacked diode; its gate biases
every cascode, so each source sits
at the vgs of M1; 20/4 um for vgs
above its vdsat when hot} 1445 80 0 0 0.15 0.15 {}
T {discharge source, matched to diode} 1745 354 0 0 0.15 0.15 {}
T {discharge cascode} 1745 80 0 0 0.15 0.15 {}
T {feeds pmos mirror, matched to
diode} 2045 354 0 0 0.15 0.15 {}
T {feed cascode} 2045 80 0 0 0.15 0.15 {}
T {pmos diode, w/l 8 in strong
inversion, 1152 um2 for matching} 2045 -346 0 0 0.15 0.15 {}
T {pmos diode cascode} 2045 -240 0 0 0.15 0.15 {}
T {charge source, matched to pmos
diode} 2345 -346 0 0 0.15 0.15 {}
T {charge cascode} 2345 -240 0 0 0.15 0.15 {}
T {holds the source mirror off;
short, since the halo implant
gives the least leakage at minimum
length} 1000 360 0 0 0.15 0.15 {}
T {holds the pmos mirror off, 1 um
long for little leakage} 1745 -346 0 0 0.15 0.15 {}
T {charge switch, short for low
injection} 2945 -66 0 0 0.15 0.15 {}
T {charge dump} 2750 -200 0 0 0.15 0.15 {}
T {discharge switch} 2945 134 0 0 0.15 0.15 {}
T {discharge dump} 2750 180 0 0 0.15 0.15 {}
T {lead of R3*C1, cuts comparator
delay} 3120 20 0 0 0.15 0.15 {}
T {ramp capacitor, 5.3 pF
beside the comparator
gates} 2980 240 0 0 0.15 0.15 {}
T {pulls vtri down; minimum
length leaks least onto the
ramp, about 1 nA at fast 125
C} 3160 370 0 0 0.15 0.15 {}
T {tail 8 uA, sets comparator
delay, length of M20} 4190 170 0 0 0.15 0.15 {}
T {input pair, 32 um2 for 1 mV
offset; 16 um wide, as M32} 3820 -60 0 0 0.15 0.15 {}
T {input pair, 32 um2 for 1 mV
offset; 16 um wide, since
its gate-drain capacitance
kicks vh with the output
swing} 4300 -110 0 0 0.15 0.15 {}
T {diode load, w/l 4
fits slow and cold,
36 um2 for matching} 4045 -250 0 0 0.15 0.15 {}
T {diode load, as M33} 4280 -330 0 0 0.15 0.15 {}
T {pulls out2 up with the
vh side current, as M34} 4545 -346 0 0 0.15 0.15 {}
T {copies the vtri side
current, as M33} 3790 -250 0 0 0.15 0.15 {}
T {sink diode, 16 um2} 3750 340 0 0 0.15 0.15 {}
T {pulls out2 down with the
vtri side current, as
M27} 4545 214 0 0 0.15 0.15 {}
T {series switch, so that two off
devices share the tail
leakage; 8 um wide, so that
the carrier moves by less than
0.05%} 4190 290 0 0 0.15 0.15 {}
T {holds the vtri side
load off, so the
mirrors copy no tail
leakage} 4040 -280 0 0 0.15 0.15 {}
T {holds the vh side
load off} 4300 -260 0 0 0.15 0.15 {}
T {trips high, early on falling input} 4945 150 0 0 0.15 0.15 {}
T {trips high, early on falling input} 4945 -170 0 0 0.15 0.15 {}
T {trips low, early on rising input} 5195 150 0 0 0.15 0.15 {}
T {trips low, early on rising input} 5195 -170 0 0 0.15 0.15 {}
T {holds out2 low while
off, minimum size} 4745 214 0 0 0.15 0.15 {}
T {tail 9 uA, length of
M22} 5975 -346 0 0 0.15 0.15 {}
T {input pair, 32 um2 for 0.6
mV offset; vl holds 9.6 pF
against the kickback} 6100 -230 0 0 0.15 0.15 {}
T {input pair, 32 um2 for 0.6
mV offset; vl holds 9.6 pF
against the kickback} 5560 -230 0 0 0.15 0.15 {}
T {mirror load, long for
low gm, 36 um2 for
matching} 5640 250 0 0 0.15 0.15 {}
T {mirror load, long for
low gm, 36 um2 for
matching} 6070 250 0 0 0.15 0.15 {}
T {gain stage, w/l twice
the load, short for
light out1} 6345 214 0 0 0.15 0.15 {}
T {gain stage source 9 uA,
length of M22} 6345 -346 0 0 0.15 0.15 {}
T {trips high, early on falling input} 6745 150 0 0 0.15 0.15 {}
T {trips high, early on falling input} 6745 -170 0 0 0.15 0.15 {}
T {trips low, early on rising input} 6995 150 0 0 0.15 0.15 {}
T {trips low, early on rising input} 6995 -170 0 0 0.15 0.15 {}
T {holds out2 low while
off, minimum size} 6545 214 0 0 0.15 0.15 {}
T {latch gate} 7495 -20 0 0 0.15 0.15 {}
T {latch gate} 7495 140 0 0 0.15 0.15 {}
T {latch gate} 7495 -250 0 0 0.15 0.15 {}
T {latch gate} 7740 -210 0 0 0.15 0.15 {}
T {latch gate} 8395 -20 0 0 0.15 0.15 {}
T {latch gate} 8395 140 0 0 0.15 0.15 {}
T {latch gate} 8395 -250 0 0 0.15 0.15 {}
T {latch gate} 8640 -210 0 0 0.15 0.15 {}
T {cuts the set gate pull-up
while off; four times MP50A,
so the rising edge of charging
is barely slower} 7800 -440 0 0 0.15 0.15 {}
T {holds charging
low while off} 7895 20 0 0 0.15 0.15 {}
T {switch driver} 8945 150 0 0 0.15 0.15 {}
T {switch driver} 8945 -170 0 0 0.15 0.15 {}
T {clk buffer} 9195 150 0 0 0.15 0.15 {}
T {clk buffer} 9195 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 320 0 0 {name=M1 l=32u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 180 0 0 {name=M2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 320 0 0 {name=M3 l=32u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 180 0 0 {name=M4 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 320 0 0 {name=M5 l=32u w=56u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 180 0 0 {name=M6 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -380 0 0 {name=M7 l=12u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -260 0 0 {name=M8 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -380 0 0 {name=M9 l=12u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -260 0 0 {name=M10 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3100 60 0 0 {name=R3 w=2u l=1.65u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3100 190 0 0 {name=C1 model=cap_cmim w=59u l=59u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 1 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -380 0 0 {name=M22 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M25 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 720 -160 0 0 {name=R2 w=0.5u l=200u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -380 0 0 {name=M26 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 200 0 0 {name=M30 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=M31 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4260 0 0 1 {name=M32 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -380 0 0 {name=M33 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -380 0 1 {name=M34 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -380 0 0 {name=M35 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -380 0 1 {name=M39 l=3u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 180 0 1 {name=M27 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 180 0 0 {name=M36 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=MN37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -100 0 0 {name=MP37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 100 0 0 {name=MN38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 -100 0 0 {name=MP38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5930 -380 0 0 {name=M40 l=2u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6060 -150 0 1 {name=M41 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -150 0 0 {name=M42 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5840 180 0 1 {name=M43 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6020 180 0 0 {name=M44 l=6u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6300 180 0 0 {name=M45 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 -380 0 0 {name=M46 l=2u w=36u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 100 0 0 {name=MN47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -100 0 0 {name=MP47 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6950 100 0 0 {name=MN48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 6950 -100 0 0 {name=MP48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7450 0 0 0 {name=MN50A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7450 120 0 0 {name=MN50B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7450 -250 0 0 {name=MP50A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7720 -250 0 1 {name=MP50B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8350 0 0 0 {name=MN51A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8350 120 0 0 {name=MN51B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8350 -250 0 0 {name=MP51A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8620 -250 0 1 {name=MP51B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 8900 100 0 0 {name=MN52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 -100 0 0 {name=MP52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 9150 100 0 0 {name=MN53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 9150 -100 0 0 {name=MP53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 300 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 320 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -380 0 0 {name=M17 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -200 0 0 {name=M18 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 1 {name=M19 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4130 320 0 0 {name=M30B l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -380 0 0 {name=M24 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 -380 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 180 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 180 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 7560 -400 0 0 {name=MP50C l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 7850 0 0 0 {name=MN50C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -380 0 0 {name=l1 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 660 300 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 870 0 0 1 {name=l3 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} -40 300 0 0 {name=l4 sig_type=std_logic lab=enb}
C {lab_pin.sym} 510 -380 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 810 -380 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 1440 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 180 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 180 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -260 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -220 0 0 {name=l11 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 2340 -260 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -220 0 0 {name=l13 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1110 320 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1660 -380 0 0 {name=l15 sig_type=std_logic lab=en}
C {lab_pin.sym} 2940 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 -100 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2940 100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -40 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 40 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2840 0 0 0 {name=l22 sig_type=std_logic lab=charge_off}
C {lab_pin.sym} 2640 0 0 0 {name=l23 sig_type=std_logic lab=charging}
C {lab_pin.sym} 3020 0 0 1 {name=l24 sig_type=std_logic lab=vtri_lead}
C {lab_pin.sym} 3240 300 0 0 {name=l25 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4170 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4090 200 0 0 {name=l27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4040 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 0 0 0 {name=l30 sig_type=std_logic lab=vtri_lead}
C {lab_pin.sym} 4090 320 0 0 {name=l31 sig_type=std_logic lab=en}
C {lab_pin.sym} 4060 -200 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 4220 -160 0 0 {name=l33 sig_type=std_logic lab=en}
C {lab_pin.sym} 5220 0 0 1 {name=l34 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 4660 180 0 0 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 5890 -380 0 0 {name=l36 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 6020 -150 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5840 -150 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6260 -380 0 0 {name=l39 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 6100 -150 0 1 {name=l40 sig_type=std_logic lab=vtri_lead}
C {lab_pin.sym} 6460 180 0 0 {name=l41 sig_type=std_logic lab=enb}
C {lab_pin.sym} 7490 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 7490 -250 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 7680 -250 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8390 0 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 8390 -250 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8580 -250 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 8290 120 0 0 {name=l48 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 8660 -250 0 1 {name=l49 sig_type=std_logic lab=high_n}
C {lab_pin.sym} 7520 -400 0 0 {name=l50 sig_type=std_logic lab=enb}
C {lab_pin.sym} 7810 0 0 0 {name=l51 sig_type=std_logic lab=enb}
C {lab_pin.sym} 8840 0 0 0 {name=l52 sig_type=std_logic lab=charging}
C {lab_pin.sym} 9000 60 0 1 {name=l53 sig_type=std_logic lab=charge_off}
C {lab_wire.sym} 720 -250 0 0 {name=l54 sig_type=std_logic lab=cascode_p_drop}
C {lab_wire.sym} 1420 250 0 0 {name=l55 sig_type=std_logic lab=mirror_n}
C {lab_wire.sym} 1720 270 0 0 {name=l56 sig_type=std_logic lab=source_n1}
C {lab_wire.sym} 2020 270 0 0 {name=l57 sig_type=std_logic lab=source_n2}
C {lab_wire.sym} 2020 -320 0 0 {name=l58 sig_type=std_logic lab=source_p0}
C {lab_wire.sym} 2020 0 0 0 {name=l59 sig_type=std_logic lab=mirror_p}
C {lab_wire.sym} 2320 -320 0 0 {name=l60 sig_type=std_logic lab=source_p1}
C {lab_wire.sym} 2820 -160 0 0 {name=l61 sig_type=std_logic lab=charge}
C {lab_wire.sym} 2820 160 0 0 {name=l62 sig_type=std_logic lab=discharge}
C {lab_wire.sym} 4020 -150 0 0 {name=l63 sig_type=std_logic lab=high_diode}
C {lab_wire.sym} 4240 -150 0 0 {name=l64 sig_type=std_logic lab=high_out1}
C {lab_wire.sym} 4150 90 0 0 {name=l65 sig_type=std_logic lab=high_tail}
C {lab_wire.sym} 3720 0 0 0 {name=l66 sig_type=std_logic lab=high_sink}
C {lab_wire.sym} 4520 -100 0 0 {name=l67 sig_type=std_logic lab=high_out2}
C {lab_wire.sym} 4150 260 0 0 {name=l68 sig_type=std_logic lab=high_foot}
C {lab_wire.sym} 5050 0 0 0 {name=l69 sig_type=std_logic lab=high_buffer}
C {lab_wire.sym} 5950 -240 0 0 {name=l70 sig_type=std_logic lab=low_tail}
C {lab_wire.sym} 5820 0 0 0 {name=l71 sig_type=std_logic lab=low_diode}
C {lab_wire.sym} 6040 0 0 0 {name=l72 sig_type=std_logic lab=low_out1}
C {lab_wire.sym} 6320 -100 0 0 {name=l73 sig_type=std_logic lab=low_out2}
C {lab_wire.sym} 6850 0 0 0 {name=l74 sig_type=std_logic lab=low_buffer}
C {lab_wire.sym} 7470 60 0 0 {name=l75 sig_type=std_logic lab=set_stack}
C {lab_wire.sym} 7100 0 0 0 {name=l76 sig_type=std_logic lab=low_n}
C {lab_wire.sym} 8370 60 0 0 {name=l77 sig_type=std_logic lab=reset_stack}
C {lab_wire.sym} 7800 -180 0 0 {name=l78 sig_type=std_logic lab=charging}
C {lab_wire.sym} 8250 100 0 0 {name=l79 sig_type=std_logic lab=latch_b}
C {lab_wire.sym} 7580 -360 0 0 {name=l80 sig_type=std_logic lab=set_supply}
C {lab_pin.sym} -160 -460 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {iopin.sym} -400 -840 0 0 {name=p82 lab=vdd}
C {lab_pin.sym} -160 460 0 0 {name=l83 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -800 0 0 {name=p84 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l85 sig_type=std_logic lab=itrim}
C {ipin.sym} -400 -760 0 0 {name=p86 lab=itrim}
C {lab_pin.sym} -100 200 0 0 {name=l87 sig_type=std_logic lab=ibias}
C {ipin.sym} -400 -720 0 0 {name=p88 lab=ibias}
C {lab_pin.sym} 4300 0 0 0 {name=l89 sig_type=std_logic lab=vh}
C {ipin.sym} -400 -680 0 0 {name=p90 lab=vh}
C {lab_pin.sym} 5760 -150 0 0 {name=l91 sig_type=std_logic lab=vl}
C {ipin.sym} -400 -640 0 0 {name=p92 lab=vl}
C {lab_pin.sym} 3400 130 0 1 {name=l93 sig_type=std_logic lab=vtri}
C {opin.sym} -400 -600 0 0 {name=p94 lab=vtri}
C {lab_pin.sym} 9300 0 0 1 {name=l95 sig_type=std_logic lab=clk}
C {opin.sym} -400 -560 0 0 {name=p96 lab=clk}
C {ipin.sym} -400 -520 0 0 {name=p97 lab=en}
C {ipin.sym} -400 -480 0 0 {name=p98 lab=enb}
