v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_predecoder: two 2-to-4 predecoders, active low} 0 -480 0 0 0.5 0.5 {}
T {Each output drives four row slices and its spine, about 65 um of metal 2 that extracts at 17 to 22 fF} 0 -440 0 0 0.25 0.25 {}
T {Sized for switching energy, since the low phase leaves time. With 16 row slices an address settles to its select in 1.21 ns at ss} 0 -420 0 0 0.25 0.25 {}
T {Every pull-up is pfet_01v8_hvt, because in standby one NAND of each half and each inverter of a high bit hold theirs off} 0 -400 0 0 0.25 0.25 {}
T {PL_Nn is low when A1 A0 = n, PH_Nn when A3 A2 = n} 0 -380 0 0 0.25 0.25 {}
T {input inverters, A0 and A1} 40 -150 0 0 0.3 0.3 {}
T {0.84 hvt, twice the nfet} 350 28 0 0 0.2 0.2 {layer=8}
T {0.42: its load is two NAND inputs of 1 um} 350 158 0 0 0.2 0.2 {layer=8}
T {0.84 hvt, twice the nfet} 350 448 0 0 0.2 0.2 {layer=8}
T {0.42: its load is two NAND inputs of 1 um} 350 578 0 0 0.2 0.2 {layer=8}
T {input inverters, A2 and A3} 40 2010 0 0 0.3 0.3 {}
T {0.84 hvt, twice the nfet} 350 2188 0 0 0.2 0.2 {layer=8}
T {0.42: its load is two NAND inputs of 1 um} 350 2318 0 0 0.2 0.2 {layer=8}
T {0.84 hvt, twice the nfet} 350 2608 0 0 0.2 0.2 {layer=8}
T {0.42: its load is two NAND inputs of 1 um} 350 2738 0 0 0.2 0.2 {layer=8}
T {predecoder A1 A0, active low} 780 250 0 0 0.3 0.3 {}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 428 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 428 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 558 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 658 0 0 0.2 0.2 {layer=8}
T {predecoder A3 A2, active low} 780 2410 0 0 0.3 0.3 {}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 2588 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 2588 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 2718 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 2818 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 868 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 868 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 998 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 1098 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 3028 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 3028 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 3158 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 3258 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 1308 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 1308 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 1438 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 1538 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 3468 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 3468 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 3598 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 3698 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 1748 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 1748 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 1878 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 1978 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 930 3908 0 0 0.2 0.2 {layer=8}
T {1 hvt: four NOR inputs and 22 fF of spine} 1190 3908 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 4038 0 0 0.2 0.2 {layer=8}
T {1: two in series pull like 0.5} 1190 4138 0 0 0.2 0.2 {layer=8}
N 200 60 260 60 {}
N 260 0 260 60 {}
N 260 0 300 0 {}
N 260 60 260 130 {}
N 260 130 300 130 {}
N 340 30 340 60 {}
N 340 60 340 100 {}
N 340 60 600 60 {}
N 340 -70 340 -30 {}
N 340 160 340 200 {}
N 280 -70 400 -70 {}
N 280 200 400 200 {}
N 40 60 140 60 {}
N 140 60 200 60 {}
N 140 60 140 250 {}
N 140 250 560 250 {}
N 200 480 260 480 {}
N 260 420 260 480 {}
N 260 420 300 420 {}
N 260 480 260 550 {}
N 260 550 300 550 {}
N 340 450 340 480 {}
N 340 480 340 520 {}
N 340 480 680 480 {}
N 340 350 340 390 {}
N 340 580 340 620 {}
N 280 350 400 350 {}
N 280 620 400 620 {}
N 40 480 140 480 {}
N 140 480 200 480 {}
N 140 480 140 670 {}
N 140 670 640 670 {}
N 200 2220 260 2220 {}
N 260 2160 260 2220 {}
N 260 2160 300 2160 {}
N 260 2220 260 2290 {}
N 260 2290 300 2290 {}
N 340 2190 340 2220 {}
N 340 2220 340 2260 {}
N 340 2220 600 2220 {}
N 340 2090 340 2130 {}
N 340 2320 340 2360 {}
N 280 2090 400 2090 {}
N 280 2360 400 2360 {}
N 40 2220 140 2220 {}
N 140 2220 200 2220 {}
N 140 2220 140 2410 {}
N 140 2410 560 2410 {}
N 200 2640 260 2640 {}
N 260 2580 260 2640 {}
N 260 2580 300 2580 {}
N 260 2640 260 2710 {}
N 260 2710 300 2710 {}
N 340 2610 340 2640 {}
N 340 2640 340 2680 {}
N 340 2640 680 2640 {}
N 340 2510 340 2550 {}
N 340 2740 340 2780 {}
N 280 2510 400 2510 {}
N 280 2780 400 2780 {}
N 40 2640 140 2640 {}
N 140 2640 200 2640 {}
N 140 2640 140 2830 {}
N 140 2830 640 2830 {}
N 780 400 820 400 {}
N 820 400 880 400 {}
N 820 400 820 530 {}
N 820 530 1140 530 {}
N 780 630 1110 630 {}
N 1110 630 1140 630 {}
N 1110 400 1110 630 {}
N 1110 400 1140 400 {}
N 920 430 920 460 {}
N 920 460 1180 460 {}
N 1180 430 1180 460 {}
N 1180 460 1180 500 {}
N 1180 460 1280 460 {}
N 1180 560 1180 580 {}
N 1180 580 1180 600 {}
N 920 330 920 370 {}
N 1180 330 1180 370 {}
N 1180 660 1180 700 {}
N 860 330 1240 330 {}
N 860 700 1240 700 {}
N 600 400 780 400 {}
N 680 630 780 630 {}
N 780 2560 820 2560 {}
N 820 2560 880 2560 {}
N 820 2560 820 2690 {}
N 820 2690 1140 2690 {}
N 780 2790 1110 2790 {}
N 1110 2790 1140 2790 {}
N 1110 2560 1110 2790 {}
N 1110 2560 1140 2560 {}
N 920 2590 920 2620 {}
N 920 2620 1180 2620 {}
N 1180 2590 1180 2620 {}
N 1180 2620 1180 2660 {}
N 1180 2620 1280 2620 {}
N 1180 2720 1180 2740 {}
N 1180 2740 1180 2760 {}
N 920 2490 920 2530 {}
N 1180 2490 1180 2530 {}
N 1180 2820 1180 2860 {}
N 860 2490 1240 2490 {}
N 860 2860 1240 2860 {}
N 600 2560 780 2560 {}
N 680 2790 780 2790 {}
N 780 840 820 840 {}
N 820 840 880 840 {}
N 820 840 820 970 {}
N 820 970 1140 970 {}
N 780 1070 1110 1070 {}
N 1110 1070 1140 1070 {}
N 1110 840 1110 1070 {}
N 1110 840 1140 840 {}
N 920 870 920 900 {}
N 920 900 1180 900 {}
N 1180 870 1180 900 {}
N 1180 900 1180 940 {}
N 1180 900 1280 900 {}
N 1180 1000 1180 1020 {}
N 1180 1020 1180 1040 {}
N 920 770 920 810 {}
N 1180 770 1180 810 {}
N 1180 1100 1180 1140 {}
N 860 770 1240 770 {}
N 860 1140 1240 1140 {}
N 560 840 780 840 {}
N 680 1070 780 1070 {}
N 780 3000 820 3000 {}
N 820 3000 880 3000 {}
N 820 3000 820 3130 {}
N 820 3130 1140 3130 {}
N 780 3230 1110 3230 {}
N 1110 3230 1140 3230 {}
N 1110 3000 1110 3230 {}
N 1110 3000 1140 3000 {}
N 920 3030 920 3060 {}
N 920 3060 1180 3060 {}
N 1180 3030 1180 3060 {}
N 1180 3060 1180 3100 {}
N 1180 3060 1280 3060 {}
N 1180 3160 1180 3180 {}
N 1180 3180 1180 3200 {}
N 920 2930 920 2970 {}
N 1180 2930 1180 2970 {}
N 1180 3260 1180 3300 {}
N 860 2930 1240 2930 {}
N 860 3300 1240 3300 {}
N 560 3000 780 3000 {}
N 680 3230 780 3230 {}
N 780 1280 820 1280 {}
N 820 1280 880 1280 {}
N 820 1280 820 1410 {}
N 820 1410 1140 1410 {}
N 780 1510 1110 1510 {}
N 1110 1510 1140 1510 {}
N 1110 1280 1110 1510 {}
N 1110 1280 1140 1280 {}
N 920 1310 920 1340 {}
N 920 1340 1180 1340 {}
N 1180 1310 1180 1340 {}
N 1180 1340 1180 1380 {}
N 1180 1340 1280 1340 {}
N 1180 1440 1180 1460 {}
N 1180 1460 1180 1480 {}
N 920 1210 920 1250 {}
N 1180 1210 1180 1250 {}
N 1180 1540 1180 1580 {}
N 860 1210 1240 1210 {}
N 860 1580 1240 1580 {}
N 600 1280 780 1280 {}
N 640 1510 780 1510 {}
N 780 3440 820 3440 {}
N 820 3440 880 3440 {}
N 820 3440 820 3570 {}
N 820 3570 1140 3570 {}
N 780 3670 1110 3670 {}
N 1110 3670 1140 3670 {}
N 1110 3440 1110 3670 {}
N 1110 3440 1140 3440 {}
N 920 3470 920 3500 {}
N 920 3500 1180 3500 {}
N 1180 3470 1180 3500 {}
N 1180 3500 1180 3540 {}
N 1180 3500 1280 3500 {}
N 1180 3600 1180 3620 {}
N 1180 3620 1180 3640 {}
N 920 3370 920 3410 {}
N 1180 3370 1180 3410 {}
N 1180 3700 1180 3740 {}
N 860 3370 1240 3370 {}
N 860 3740 1240 3740 {}
N 600 3440 780 3440 {}
N 640 3670 780 3670 {}
N 780 1720 820 1720 {}
N 820 1720 880 1720 {}
N 820 1720 820 1850 {}
N 820 1850 1140 1850 {}
N 780 1950 1110 1950 {}
N 1110 1950 1140 1950 {}
N 1110 1720 1110 1950 {}
N 1110 1720 1140 1720 {}
N 920 1750 920 1780 {}
N 920 1780 1180 1780 {}
N 1180 1750 1180 1780 {}
N 1180 1780 1180 1820 {}
N 1180 1780 1280 1780 {}
N 1180 1880 1180 1900 {}
N 1180 1900 1180 1920 {}
N 920 1650 920 1690 {}
N 1180 1650 1180 1690 {}
N 1180 1980 1180 2020 {}
N 860 1650 1240 1650 {}
N 860 2020 1240 2020 {}
N 560 1720 780 1720 {}
N 640 1950 780 1950 {}
N 780 3880 820 3880 {}
N 820 3880 880 3880 {}
N 820 3880 820 4010 {}
N 820 4010 1140 4010 {}
N 780 4110 1110 4110 {}
N 1110 4110 1140 4110 {}
N 1110 3880 1110 4110 {}
N 1110 3880 1140 3880 {}
N 920 3910 920 3940 {}
N 920 3940 1180 3940 {}
N 1180 3910 1180 3940 {}
N 1180 3940 1180 3980 {}
N 1180 3940 1280 3940 {}
N 1180 4040 1180 4060 {}
N 1180 4060 1180 4080 {}
N 920 3810 920 3850 {}
N 1180 3810 1180 3850 {}
N 1180 4140 1180 4180 {}
N 860 3810 1240 3810 {}
N 860 4180 1240 4180 {}
N 560 3880 780 3880 {}
N 640 4110 780 4110 {}
N 560 250 560 840 {}
N 560 840 560 1720 {}
N 600 60 600 400 {}
N 600 400 600 1280 {}
N 640 670 640 1510 {}
N 640 1510 640 1950 {}
N 680 480 680 630 {}
N 680 630 680 1070 {}
N 560 2410 560 3000 {}
N 560 3000 560 3880 {}
N 600 2220 600 2560 {}
N 600 2560 600 3440 {}
N 640 2830 640 3670 {}
N 640 3670 640 4110 {}
N 680 2640 680 2790 {}
N 680 2790 680 3230 {}
C {devices/ipin.sym} 40 60 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 40 480 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 40 2220 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} 40 2640 0 0 {name=p4 lab=A3}
C {devices/opin.sym} 1280 460 0 0 {name=p5 lab=PL_N0}
C {devices/opin.sym} 1280 900 0 0 {name=p6 lab=PL_N1}
C {devices/opin.sym} 1280 1340 0 0 {name=p7 lab=PL_N2}
C {devices/opin.sym} 1280 1780 0 0 {name=p8 lab=PL_N3}
C {devices/opin.sym} 1280 2620 0 0 {name=p9 lab=PH_N0}
C {devices/opin.sym} 1280 3060 0 0 {name=p10 lab=PH_N1}
C {devices/opin.sym} 1280 3500 0 0 {name=p11 lab=PH_N2}
C {devices/opin.sym} 1280 3940 0 0 {name=p12 lab=PH_N3}
C {devices/iopin.sym} 280 -70 0 1 {name=p13 lab=VDD}
C {devices/iopin.sym} 280 200 0 1 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 340 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 130 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 130 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 420 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 340 420 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 550 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 550 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 350 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 620 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 2160 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 340 2160 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 2290 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2290 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2090 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2360 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 320 2580 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 340 2580 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 2710 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 2710 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 2510 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 2780 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 400 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 530 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 530 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 630 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 580 0 0 {name=l19 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 860 330 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 700 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 400 0 0 {name=l23 sig_type=std_logic lab=A0_N}
C {devices/lab_wire.sym} 780 630 0 0 {name=l24 sig_type=std_logic lab=A1_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 2560 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2560 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 2560 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 2560 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2690 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2690 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2790 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2790 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 2740 0 0 {name=l29 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 860 2490 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 2860 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 2560 0 0 {name=l33 sig_type=std_logic lab=A2_N}
C {devices/lab_wire.sym} 780 2790 0 0 {name=l34 sig_type=std_logic lab=A3_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 840 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 840 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 840 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 840 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 970 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 970 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1070 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1070 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 1020 0 0 {name=l39 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 860 770 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1140 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 840 0 0 {name=l43 sig_type=std_logic lab=A0}
C {devices/lab_wire.sym} 780 1070 0 0 {name=l44 sig_type=std_logic lab=A1_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 3000 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3000 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 3000 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 3000 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3130 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3230 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 3180 0 0 {name=l49 sig_type=std_logic lab=stack_4}
C {devices/lab_pin.sym} 860 2930 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 3000 0 0 {name=l53 sig_type=std_logic lab=A2}
C {devices/lab_wire.sym} 780 3230 0 0 {name=l54 sig_type=std_logic lab=A3_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1280 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1280 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 1280 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1280 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1410 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1410 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1510 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1510 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 1460 0 0 {name=l59 sig_type=std_logic lab=stack_5}
C {devices/lab_pin.sym} 860 1210 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1580 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 1280 0 0 {name=l63 sig_type=std_logic lab=A0_N}
C {devices/lab_wire.sym} 780 1510 0 0 {name=l64 sig_type=std_logic lab=A1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 3440 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3440 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 3440 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 3440 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3570 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3570 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3670 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 3670 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 3620 0 0 {name=l69 sig_type=std_logic lab=stack_6}
C {devices/lab_pin.sym} 860 3370 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 3740 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 3440 0 0 {name=l73 sig_type=std_logic lab=A2_N}
C {devices/lab_wire.sym} 780 3670 0 0 {name=l74 sig_type=std_logic lab=A3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 1720 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1720 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 1720 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1720 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1850 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1850 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1950 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1950 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 1900 0 0 {name=l79 sig_type=std_logic lab=stack_7}
C {devices/lab_pin.sym} 860 1650 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 2020 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 1720 0 0 {name=l83 sig_type=std_logic lab=A0}
C {devices/lab_wire.sym} 780 1950 0 0 {name=l84 sig_type=std_logic lab=A1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 3880 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 3880 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1160 3880 0 0 {name=M38 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 3880 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4010 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4010 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4110 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 4110 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1180 4060 0 0 {name=l89 sig_type=std_logic lab=stack_8}
C {devices/lab_pin.sym} 860 3810 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 4180 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 780 3880 0 0 {name=l93 sig_type=std_logic lab=A2}
C {devices/lab_wire.sym} 780 4110 0 0 {name=l94 sig_type=std_logic lab=A3}
