v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_core_ctrl: core buffers, interlocks, read done and write replica delay} 0 -360 0 0 0.5 0.5 {}
C {devices/ipin.sym} 0 160 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} 0 770 0 0 {name=p2 lab=PARK}
C {devices/ipin.sym} 1540 170 0 0 {name=p3 lab=RWL_EN}
C {devices/ipin.sym} 3240 2000 0 0 {name=p4 lab=SAE}
C {devices/ipin.sym} 1540 690 0 0 {name=p5 lab=WWL_EN}
C {devices/ipin.sym} 3040 170 0 0 {name=p6 lab=WDE}
C {devices/ipin.sym} 2100 2790 0 0 {name=p7 lab=ADDR0}
C {devices/ipin.sym} 3740 2790 0 0 {name=p8 lab=ADDR1}
C {devices/ipin.sym} 2100 3530 0 0 {name=p9 lab=ADDR2}
C {devices/ipin.sym} 3740 3530 0 0 {name=p10 lab=ADDR3}
C {devices/ipin.sym} 3040 690 0 0 {name=p11 lab=DETECT}
C {devices/ipin.sym} 1540 780 0 0 {name=p12 lab=WBLB_R}
C {devices/opin.sym} 1300 170 0 0 {name=p13 lab=PRE_N_I}
C {devices/opin.sym} 1300 690 0 0 {name=p14 lab=PARK_I}
C {devices/opin.sym} 2800 170 0 0 {name=p15 lab=RWL_EN_I}
C {devices/opin.sym} 4700 1970 0 0 {name=p16 lab=SAE_I}
C {devices/opin.sym} 2800 690 0 0 {name=p17 lab=WWL_EN_I}
C {devices/opin.sym} 4100 170 0 0 {name=p18 lab=WDE_I}
C {devices/opin.sym} 3500 2790 0 0 {name=p19 lab=A0}
C {devices/opin.sym} 4820 2790 0 0 {name=p20 lab=A1}
C {devices/opin.sym} 3180 3530 0 0 {name=p21 lab=A2}
C {devices/opin.sym} 4820 3530 0 0 {name=p22 lab=A3}
C {devices/opin.sym} 600 1250 0 0 {name=p23 lab=RWL_R}
C {devices/opin.sym} 2960 1970 0 0 {name=p24 lab=DONE}
C {devices/opin.sym} 1900 2870 0 0 {name=p25 lab=IDLE}
C {devices/iopin.sym} 140 0 0 1 {name=p26 lab=VDD}
C {devices/iopin.sym} 140 400 0 1 {name=p27 lab=VSS}
T {1. Precharge and park interlock} 0 -120 0 0 0.3 0.3 {}
T {Pull-ups 2 in series. Every
precharge waits for this rise, but
read energy pays for it in every
read. Pull-downs 1.} 530 95 0 0 0.2 0.2 {}
T {4/1 drives 17 precharge
gates of 1.5 and the spine.
Sized down for read energy,
which cost no read access} 1050 95 0 0 0.2 0.2 {}
T {Pull-ups 0.84. The PRE_N_I nfet is
0.42/0.5, long, so PARK_I rises only
once PRE_N_I is near VDD (break
before make).} 530 615 0 0 0.2 0.2 {}
T {2/1.5 drives 17 park gates of
0.42 and the spine. Park toggles
every read, and its timing waits
for idle, not the sense path} 1050 615 0 0 0.2 0.2 {}
N 140 0 1030 0 {}
N 140 400 1030 400 {}
N 400 0 400 50 {}
N 400 110 400 130 {}
N 400 190 400 300 {}
N 400 360 400 400 {}
N 220 360 220 400 {}
N 220 300 220 270 {}
N 220 270 400 270 {}
N 400 80 510 80 {}
N 400 160 510 160 {}
N 510 160 510 0 {}
N 400 330 510 330 {}
N 510 330 510 400 {}
N 220 330 330 330 {}
N 330 330 330 400 {}
N 360 160 360 330 {}
N 180 80 360 80 {}
N 180 80 180 330 {}
N 0 160 180 160 {}
N 40 240 360 240 {}
N 400 230 880 230 {}
N 920 0 920 50 {}
N 920 80 1030 80 {}
N 1030 80 1030 0 {}
N 920 110 920 300 {}
N 920 330 1030 330 {}
N 1030 330 1030 400 {}
N 920 360 920 400 {}
N 880 80 880 330 {}
N 920 170 1200 170 {}
N 1200 170 1300 170 {}
N 1200 170 1200 440 {}
N 1200 440 80 440 {}
N 80 440 80 690 {}
N 140 520 1030 520 {}
N 140 920 1030 920 {}
N 220 520 220 570 {}
N 220 600 330 600 {}
N 330 600 330 520 {}
N 220 630 220 650 {}
N 220 650 400 650 {}
N 400 520 400 570 {}
N 400 600 510 600 {}
N 510 600 510 520 {}
N 400 630 400 740 {}
N 400 800 400 820 {}
N 400 880 400 920 {}
N 400 770 510 770 {}
N 400 850 510 850 {}
N 510 770 510 920 {}
N 360 600 360 770 {}
N 180 600 180 850 {}
N 180 850 360 850 {}
N 80 690 360 690 {}
N 0 770 180 770 {}
N 400 690 880 690 {}
N 920 520 920 570 {}
N 920 600 1030 600 {}
N 1030 600 1030 520 {}
N 920 630 920 820 {}
N 920 850 1030 850 {}
N 1030 850 1030 920 {}
N 920 880 920 920 {}
N 880 600 880 850 {}
N 920 690 1250 690 {}
N 1250 690 1300 690 {}
N 1250 690 1250 480 {}
N 1250 480 40 480 {}
N 40 480 40 240 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 80 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 160 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 330 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 330 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 700 230 0 0 {name=l1 sig_type=std_logic lab=PRE_N_X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 80 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 330 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 520 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 140 920 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 380 600 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 600 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 770 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 850 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 700 690 0 0 {name=l4 sig_type=std_logic lab=PARK_X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 600 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {2. Read wordline enable} 1500 -120 0 0 0.3 0.3 {}
T {RWL_EN 1.68/0.15 next to the output, PRE_N_I
1.0/0.5 below it. The long input raises the
trip point, so a read wordline rises only once
precharge is off at the far end of its spine.
Pull-ups 1.68.} 2030 215 0 0 0.2 0.2 {}
T {3/1 drives 16 row slices'
NANDs and the drawn spine.
Sized down for read energy} 2550 215 0 0 0.2 0.2 {}
N 1600 0 2530 0 {}
N 1600 400 2530 400 {}
N 1720 0 1720 50 {}
N 1720 80 1830 80 {}
N 1830 80 1830 0 {}
N 1720 110 1720 130 {}
N 1720 130 1900 130 {}
N 1900 0 1900 50 {}
N 1900 80 2010 80 {}
N 2010 80 2010 0 {}
N 1900 110 1900 220 {}
N 1900 280 1900 300 {}
N 1900 360 1900 400 {}
N 1900 250 2010 250 {}
N 1900 330 2010 330 {}
N 2010 250 2010 400 {}
N 1860 80 1860 250 {}
N 1680 80 1680 330 {}
N 1680 330 1860 330 {}
N 1540 170 1860 170 {}
N 1640 260 1680 260 {}
N 1900 170 2380 170 {}
N 2420 0 2420 50 {}
N 2420 80 2530 80 {}
N 2530 80 2530 0 {}
N 2420 110 2420 300 {}
N 2420 330 2530 330 {}
N 2530 330 2530 400 {}
N 2420 360 2420 400 {}
N 2380 80 2380 330 {}
N 2420 170 2800 170 {}
C {devices/lab_pin.sym} 1600 0 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 400 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1640 260 0 0 {name=l7 sig_type=std_logic lab=PRE_N_I}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 80 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 80 0 0 {name=M14 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 250 0 0 {name=M15 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 330 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2200 170 0 0 {name=l8 sig_type=std_logic lab=RWL_EN_X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 80 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 330 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {3. Write wordline enable} 1500 440 0 0 0.3 0.3 {}
T {WWL_EN 1.68/0.15 next to the output, WBLB_R
1.0/0.5 below it. A write wordline rises only
once the far (replica column's) write driver
has driven WBLB_R high. Pull-ups 1.68.} 2030 735 0 0 0.2 0.2 {}
T {8/3 drives 17 wordline-driver
NANDs and the spine within
0.4 ns at ss} 2550 735 0 0 0.2 0.2 {}
N 1600 520 2530 520 {}
N 1600 920 2530 920 {}
N 1720 520 1720 570 {}
N 1720 600 1830 600 {}
N 1830 600 1830 520 {}
N 1720 630 1720 650 {}
N 1720 650 1900 650 {}
N 1900 520 1900 570 {}
N 1900 600 2010 600 {}
N 2010 600 2010 520 {}
N 1900 630 1900 740 {}
N 1900 800 1900 820 {}
N 1900 880 1900 920 {}
N 1900 770 2010 770 {}
N 1900 850 2010 850 {}
N 2010 770 2010 920 {}
N 1860 600 1860 770 {}
N 1680 600 1680 850 {}
N 1680 850 1860 850 {}
N 1540 690 1860 690 {}
N 1540 780 1680 780 {}
N 1900 690 2380 690 {}
N 2420 520 2420 570 {}
N 2420 600 2530 600 {}
N 2530 600 2530 520 {}
N 2420 630 2420 820 {}
N 2420 850 2530 850 {}
N 2530 850 2530 920 {}
N 2420 880 2420 920 {}
N 2380 600 2380 850 {}
N 2420 690 2800 690 {}
C {devices/lab_pin.sym} 1600 520 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1600 920 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 600 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 600 0 0 {name=M20 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 770 0 0 {name=M21 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 850 0 0 {name=M22 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2200 690 0 0 {name=l11 sig_type=std_logic lab=WWL_EN_X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 600 0 0 {name=M23 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 850 0 0 {name=M24 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {4. Write data enable} 3000 -120 0 0 0.3 0.3 {}
T {0.84/1.68 drives only
the 2/5 inverter} 3350 215 0 0 0.2 0.2 {}
T {2/5 drives 17 write
drivers and the spine} 3850 215 0 0 0.2 0.2 {}
N 3100 0 3830 0 {}
N 3100 400 3830 400 {}
N 3220 0 3220 50 {}
N 3220 80 3330 80 {}
N 3330 80 3330 0 {}
N 3220 110 3220 300 {}
N 3220 330 3330 330 {}
N 3330 330 3330 400 {}
N 3220 360 3220 400 {}
N 3180 80 3180 330 {}
N 3040 170 3180 170 {}
N 3220 170 3680 170 {}
N 3720 0 3720 50 {}
N 3720 80 3830 80 {}
N 3830 80 3830 0 {}
N 3720 110 3720 300 {}
N 3720 330 3830 330 {}
N 3830 330 3830 400 {}
N 3720 360 3720 400 {}
N 3680 80 3680 330 {}
N 3720 170 4100 170 {}
C {devices/lab_pin.sym} 3100 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3100 400 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 80 0 0 {name=M25 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 330 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 3500 170 0 0 {name=l14 sig_type=std_logic lab=WDE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3700 80 0 0 {name=M27 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 330 0 0 {name=M28 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {6. Read done} 3000 440 0 0 0.3 0.3 {}
N 3040 690 4580 690 {}
T {DETECT rises when the replica column's sense stage
sees the replica bitline fall. It runs back from the
replica column beside SAE_I.} 3350 560 0 0 0.2 0.2 {}
T {0.84 over 1.68. Done only while the
replica read wordline is high, so
releasing a parked replica bitline
gives no done pulse. Wide pull-downs
for done to SAE_I (5).} 4750 735 0 0 0.2 0.2 {}
N 3100 520 4730 520 {}
N 3100 920 4730 920 {}
N 4440 520 4440 570 {}
N 4440 600 4550 600 {}
N 4550 600 4550 520 {}
N 4440 630 4440 650 {}
N 4440 650 4620 650 {}
N 4620 520 4620 570 {}
N 4620 600 4730 600 {}
N 4730 600 4730 520 {}
N 4620 630 4620 740 {}
N 4620 800 4620 820 {}
N 4620 880 4620 920 {}
N 4620 770 4730 770 {}
N 4620 850 4730 850 {}
N 4730 770 4730 920 {}
N 4580 600 4580 770 {}
N 4400 600 4400 850 {}
N 4400 850 4580 850 {}
N 4360 780 4400 780 {}
N 4620 690 4920 690 {}
C {devices/lab_pin.sym} 3100 520 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3100 920 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 3500 690 0 0 {name=l17 sig_type=std_logic lab=DETECT}
C {devices/lab_pin.sym} 4360 780 0 0 {name=l18 sig_type=std_logic lab=RWL_R}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4600 600 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4420 600 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 770 0 0 {name=M41 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4600 850 0 0 {name=M42 W=1.68 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 690 0 1 {name=l19 sig_type=std_logic lab=READ_DONE_N}
T {Replica wordline driver and write wordline load} 0 1080 0 0 0.3 0.3 {}
T {Replica row driver, SEL tied to VDD} 360 1160 0 0 0.2 0.2 {}
T {34 write access gates 0.42/0.15, as on a row of 17 cells} 700 1235 0 0 0.2 0.2 {}
T {MIM 2.2 x 2.2, about 11 fF,
for the wordline wire} 3900 1225 0 0 0.2 0.2 {}
N 100 1200 320 1200 {}
N 320 1290 320 1200 {}
N 320 1390 140 1390 {}
N 140 1390 140 1200 {}
N 260 1310 320 1310 {}
N 260 1330 320 1330 {}
N 320 1410 320 1500 {}
N 100 1500 4060 1500 {}
N 480 1290 520 1290 {}
N 520 1290 520 1250 {}
N 520 1250 600 1250 {}
N 480 1310 4060 1310 {}
N 4060 1310 4060 1340 {}
N 4060 1400 4060 1500 {}
N 640 1310 640 1350 {}
N 610 1390 640 1390 {}
N 640 1390 670 1390 {}
N 670 1390 670 1500 {}
N 740 1310 740 1350 {}
N 710 1390 740 1390 {}
N 740 1390 770 1390 {}
N 770 1390 770 1500 {}
N 840 1310 840 1350 {}
N 810 1390 840 1390 {}
N 840 1390 870 1390 {}
N 870 1390 870 1500 {}
N 940 1310 940 1350 {}
N 910 1390 940 1390 {}
N 940 1390 970 1390 {}
N 970 1390 970 1500 {}
N 1040 1310 1040 1350 {}
N 1010 1390 1040 1390 {}
N 1040 1390 1070 1390 {}
N 1070 1390 1070 1500 {}
N 1140 1310 1140 1350 {}
N 1110 1390 1140 1390 {}
N 1140 1390 1170 1390 {}
N 1170 1390 1170 1500 {}
N 1240 1310 1240 1350 {}
N 1210 1390 1240 1390 {}
N 1240 1390 1270 1390 {}
N 1270 1390 1270 1500 {}
N 1340 1310 1340 1350 {}
N 1310 1390 1340 1390 {}
N 1340 1390 1370 1390 {}
N 1370 1390 1370 1500 {}
N 1440 1310 1440 1350 {}
N 1410 1390 1440 1390 {}
N 1440 1390 1470 1390 {}
N 1470 1390 1470 1500 {}
N 1540 1310 1540 1350 {}
N 1510 1390 1540 1390 {}
N 1540 1390 1570 1390 {}
N 1570 1390 1570 1500 {}
N 1640 1310 1640 1350 {}
N 1610 1390 1640 1390 {}
N 1640 1390 1670 1390 {}
N 1670 1390 1670 1500 {}
N 1740 1310 1740 1350 {}
N 1710 1390 1740 1390 {}
N 1740 1390 1770 1390 {}
N 1770 1390 1770 1500 {}
N 1840 1310 1840 1350 {}
N 1810 1390 1840 1390 {}
N 1840 1390 1870 1390 {}
N 1870 1390 1870 1500 {}
N 1940 1310 1940 1350 {}
N 1910 1390 1940 1390 {}
N 1940 1390 1970 1390 {}
N 1970 1390 1970 1500 {}
N 2040 1310 2040 1350 {}
N 2010 1390 2040 1390 {}
N 2040 1390 2070 1390 {}
N 2070 1390 2070 1500 {}
N 2140 1310 2140 1350 {}
N 2110 1390 2140 1390 {}
N 2140 1390 2170 1390 {}
N 2170 1390 2170 1500 {}
N 2240 1310 2240 1350 {}
N 2210 1390 2240 1390 {}
N 2240 1390 2270 1390 {}
N 2270 1390 2270 1500 {}
N 2340 1310 2340 1350 {}
N 2310 1390 2340 1390 {}
N 2340 1390 2370 1390 {}
N 2370 1390 2370 1500 {}
N 2440 1310 2440 1350 {}
N 2410 1390 2440 1390 {}
N 2440 1390 2470 1390 {}
N 2470 1390 2470 1500 {}
N 2540 1310 2540 1350 {}
N 2510 1390 2540 1390 {}
N 2540 1390 2570 1390 {}
N 2570 1390 2570 1500 {}
N 2640 1310 2640 1350 {}
N 2610 1390 2640 1390 {}
N 2640 1390 2670 1390 {}
N 2670 1390 2670 1500 {}
N 2740 1310 2740 1350 {}
N 2710 1390 2740 1390 {}
N 2740 1390 2770 1390 {}
N 2770 1390 2770 1500 {}
N 2840 1310 2840 1350 {}
N 2810 1390 2840 1390 {}
N 2840 1390 2870 1390 {}
N 2870 1390 2870 1500 {}
N 2940 1310 2940 1350 {}
N 2910 1390 2940 1390 {}
N 2940 1390 2970 1390 {}
N 2970 1390 2970 1500 {}
N 3040 1310 3040 1350 {}
N 3010 1390 3040 1390 {}
N 3040 1390 3070 1390 {}
N 3070 1390 3070 1500 {}
N 3140 1310 3140 1350 {}
N 3110 1390 3140 1390 {}
N 3140 1390 3170 1390 {}
N 3170 1390 3170 1500 {}
N 3240 1310 3240 1350 {}
N 3210 1390 3240 1390 {}
N 3240 1390 3270 1390 {}
N 3270 1390 3270 1500 {}
N 3340 1310 3340 1350 {}
N 3310 1390 3340 1390 {}
N 3340 1390 3370 1390 {}
N 3370 1390 3370 1500 {}
N 3440 1310 3440 1350 {}
N 3410 1390 3440 1390 {}
N 3440 1390 3470 1390 {}
N 3470 1390 3470 1500 {}
N 3540 1310 3540 1350 {}
N 3510 1390 3540 1390 {}
N 3540 1390 3570 1390 {}
N 3570 1390 3570 1500 {}
N 3640 1310 3640 1350 {}
N 3610 1390 3640 1390 {}
N 3640 1390 3670 1390 {}
N 3670 1390 3670 1500 {}
N 3740 1310 3740 1350 {}
N 3710 1390 3740 1390 {}
N 3740 1390 3770 1390 {}
N 3770 1390 3770 1500 {}
N 3840 1310 3840 1350 {}
N 3810 1390 3840 1390 {}
N 3840 1390 3870 1390 {}
N 3870 1390 3870 1500 {}
N 3940 1310 3940 1350 {}
N 3910 1390 3940 1390 {}
N 3940 1390 3970 1390 {}
N 3970 1390 3970 1500 {}
C {devices/lab_pin.sym} 100 1200 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 1500 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1310 0 0 {name=l22 sig_type=std_logic lab=RWL_EN_I}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l23 sig_type=std_logic lab=WWL_EN_I}
C {zapsram8_wl_driver.sym} 400 1350 0 0 {name=x1}
C {devices/lab_wire.sym} 620 1310 0 0 {name=l24 sig_type=std_logic lab=WWL_R}
C {sky130_fd_pr/nfet_01v8.sym} 640 1370 1 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 1370 1 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 1370 1 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 940 1370 1 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1370 1 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1370 1 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1370 1 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1370 1 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1370 1 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1370 1 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1370 1 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1370 1 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1370 1 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 1370 1 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 1370 1 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 1370 1 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1370 1 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1370 1 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 1370 1 0 {name=M61 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1370 1 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1370 1 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2740 1370 1 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1370 1 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1370 1 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1370 1 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1370 1 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1370 1 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3340 1370 1 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3440 1370 1 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 1370 1 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3640 1370 1 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3740 1370 1 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1370 1 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 1370 1 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4060 1370 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
T {7. Write replica delay and done} 0 1680 0 0 0.3 0.3 {}
T {Four stages, hvt 0.42/0.5 over
0.42/0.5, for about 2.0 ns at sf,
at least twice the slowest write} 450 2015 0 0 0.2 0.2 {}
T {as the first stage} 810 2015 0 0 0.2 0.2 {}
T {as the first stage} 1170 2015 0 0 0.2 0.2 {}
T {as the first stage} 1530 2015 0 0 0.2 0.2 {}
T {0.84/0.84. Done ends as
soon as WWL_R falls.} 2070 2015 0 0 0.2 0.2 {}
T {1.26/1.26. DONE rises
when either replica
is done.} 2810 2015 0 0 0.2 0.2 {}
N 260 1800 2790 1800 {}
N 260 2200 2790 2200 {}
N 120 1970 180 1970 {}
N 180 1970 280 1970 {}
N 180 1970 180 1760 {}
N 180 1760 1720 1760 {}
N 1720 1760 1720 1880 {}
N 320 1800 320 1850 {}
N 320 1880 430 1880 {}
N 430 1880 430 1800 {}
N 320 1910 320 2100 {}
N 320 2130 430 2130 {}
N 430 2130 430 2200 {}
N 320 2160 320 2200 {}
N 280 1880 280 2130 {}
N 320 1970 640 1970 {}
N 680 1800 680 1850 {}
N 680 1880 790 1880 {}
N 790 1880 790 1800 {}
N 680 1910 680 2100 {}
N 680 2130 790 2130 {}
N 790 2130 790 2200 {}
N 680 2160 680 2200 {}
N 640 1880 640 2130 {}
N 680 1970 1000 1970 {}
N 1040 1800 1040 1850 {}
N 1040 1880 1150 1880 {}
N 1150 1880 1150 1800 {}
N 1040 1910 1040 2100 {}
N 1040 2130 1150 2130 {}
N 1150 2130 1150 2200 {}
N 1040 2160 1040 2200 {}
N 1000 1880 1000 2130 {}
N 1040 1970 1360 1970 {}
N 1400 1800 1400 1850 {}
N 1400 1880 1510 1880 {}
N 1510 1880 1510 1800 {}
N 1400 1910 1400 2100 {}
N 1400 2130 1510 2130 {}
N 1510 2130 1510 2200 {}
N 1400 2160 1400 2200 {}
N 1360 1880 1360 2130 {}
N 1400 1970 1900 1970 {}
N 1760 1800 1760 1850 {}
N 1760 1880 1870 1880 {}
N 1870 1880 1870 1800 {}
N 1760 1910 1760 1930 {}
N 1760 1930 1940 1930 {}
N 1940 1800 1940 1850 {}
N 1940 1880 2050 1880 {}
N 2050 1880 2050 1800 {}
N 1940 1910 1940 2020 {}
N 1940 2080 1940 2100 {}
N 1940 2160 1940 2200 {}
N 1940 2050 2050 2050 {}
N 1940 2130 2050 2130 {}
N 2050 2050 2050 2200 {}
N 1900 1880 1900 2050 {}
N 1720 1880 1720 2130 {}
N 1720 2130 1900 2130 {}
N 1940 1970 2400 1970 {}
N 2440 1800 2440 1850 {}
N 2440 1880 2550 1880 {}
N 2550 1880 2550 1800 {}
N 2440 1910 2440 1930 {}
N 2440 1930 2680 1930 {}
N 2680 1800 2680 1850 {}
N 2680 1880 2790 1880 {}
N 2790 1880 2790 1800 {}
N 2680 1910 2680 2020 {}
N 2680 2080 2680 2100 {}
N 2680 2160 2680 2200 {}
N 2680 2050 2790 2050 {}
N 2680 2130 2790 2130 {}
N 2790 2050 2790 2200 {}
N 2640 1880 2640 2050 {}
N 2400 1880 2400 2130 {}
N 2400 2130 2640 2130 {}
N 2600 2000 2640 2000 {}
N 2680 1970 2960 1970 {}
C {devices/lab_pin.sym} 260 1800 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 2200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 1970 0 0 {name=l27 sig_type=std_logic lab=WWL_R}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 1880 0 0 {name=M77 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2130 0 0 {name=M78 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 570 1970 0 0 {name=l28 sig_type=std_logic lab=DELAY1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 1880 0 0 {name=M79 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2130 0 0 {name=M80 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 930 1970 0 0 {name=l29 sig_type=std_logic lab=DELAY2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 1880 0 0 {name=M81 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 2130 0 0 {name=M82 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1290 1970 0 0 {name=l30 sig_type=std_logic lab=DELAY3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1380 1880 0 0 {name=M83 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 2130 0 0 {name=M84 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1650 1970 0 0 {name=l31 sig_type=std_logic lab=DELAY4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 1880 0 0 {name=M85 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1740 1880 0 0 {name=M86 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2050 0 0 {name=M87 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2130 0 0 {name=M88 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2330 1970 0 0 {name=l32 sig_type=std_logic lab=WRITE_DONE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2660 1880 0 0 {name=M89 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2420 1880 0 0 {name=M90 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 2050 0 0 {name=M91 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 2130 0 0 {name=M92 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2600 2000 0 0 {name=l33 sig_type=std_logic lab=READ_DONE_N}
T {5. Sense enable} 3150 1680 0 0 0.3 0.3 {}
T {SAE 2.0 next to the output, then
READ_DONE_N and WRITE_DONE_N, all
2.0 in series, pull-ups 1.68 but
READ_DONE_N's 3.36. It ends sense
enable at the root of its spine as
soon as done rises. On the drawn
corner and column slices at ss, done
to SAE_I took 0.79 ns with a 1.68
pull-up and READ_DONE_N's pull-downs
at 0.84, against 0.6.} 3910 2015 0 0 0.2 0.2 {}
T {4/3 drives 16 sense stages
(4.2 um of gate each) and the
spine. The fall ends the read
and keeps the 3 um pull-down.
The smaller pull-up lightens
SAE_X, so SAE_I falls sooner.} 4450 2015 0 0 0.2 0.2 {}
N 3300 1800 4430 1800 {}
N 3300 2280 4430 2280 {}
N 3420 1800 3420 1850 {}
N 3420 1880 3530 1880 {}
N 3530 1880 3530 1800 {}
N 3420 1910 3420 1930 {}
N 3420 1930 3780 1930 {}
N 3600 1800 3600 1850 {}
N 3600 1880 3710 1880 {}
N 3710 1880 3710 1800 {}
N 3600 1910 3600 1930 {}
N 3780 1800 3780 1850 {}
N 3780 1880 3890 1880 {}
N 3890 1880 3890 1800 {}
N 3780 1910 3780 2020 {}
N 3780 2080 3780 2100 {}
N 3780 2160 3780 2180 {}
N 3780 2240 3780 2280 {}
N 3780 2050 3890 2050 {}
N 3780 2130 3890 2130 {}
N 3780 2210 3890 2210 {}
N 3890 2050 3890 2280 {}
N 3740 1880 3740 2050 {}
N 3560 1880 3560 2130 {}
N 3560 2130 3740 2130 {}
N 3380 1880 3380 2210 {}
N 3380 2210 3740 2210 {}
N 3240 2000 3740 2000 {}
N 3520 2060 3560 2060 {}
N 3320 2100 3380 2100 {}
N 3780 1970 4280 1970 {}
N 4320 1800 4320 1850 {}
N 4320 1880 4430 1880 {}
N 4430 1880 4430 1800 {}
N 4320 1910 4320 2180 {}
N 4320 2210 4430 2210 {}
N 4430 2210 4430 2280 {}
N 4320 2240 4320 2280 {}
N 4280 1880 4280 2210 {}
N 4320 1970 4700 1970 {}
C {devices/lab_pin.sym} 3300 1800 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3300 2280 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3520 2060 0 0 {name=l36 sig_type=std_logic lab=READ_DONE_N}
C {devices/lab_pin.sym} 3320 2100 0 0 {name=l37 sig_type=std_logic lab=WRITE_DONE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3760 1880 0 0 {name=M29 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3580 1880 0 0 {name=M30 W=3.36 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 1880 0 0 {name=M31 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2050 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2130 0 0 {name=M33 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2210 0 0 {name=M34 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 4150 1970 0 0 {name=l38 sig_type=std_logic lab=SAE_X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4300 1880 0 0 {name=M35 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2210 0 0 {name=M36 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {8. Idle} 0 2440 0 0 0.3 0.3 {}
T {WWL_R 1.5 pull-down, RWL_R and SAE_I 0.42,
pull-ups 2 in series, WWL_R next to the output.
The wide WWL_R pull-down puts the trip point
low, so IDLE_EARLY rises only once WWL_R is
near VSS.} 810 2600 0 0 0.2 0.2 {}
T {0.84/1.68 drives the address
gate and the next stage} 1350 2700 0 0 0.2 0.2 {}
T {0.84/1.68 drives the
IDLE port} 1750 2700 0 0 0.2 0.2 {}
N 200 2560 1730 2560 {}
N 200 3060 1730 3060 {}
N 680 2560 680 2610 {}
N 680 2670 680 2690 {}
N 680 2750 680 2770 {}
N 680 2830 680 2950 {}
N 680 2640 790 2640 {}
N 680 2720 790 2720 {}
N 680 2800 790 2800 {}
N 790 2800 790 2560 {}
N 680 3010 680 3060 {}
N 680 2980 790 2980 {}
N 790 2980 790 3060 {}
N 500 3010 500 3060 {}
N 500 2980 610 2980 {}
N 610 2980 610 3060 {}
N 320 3010 320 3060 {}
N 320 2980 430 2980 {}
N 430 2980 430 3060 {}
N 320 2950 320 2910 {}
N 320 2910 680 2910 {}
N 500 2950 500 2910 {}
N 640 2800 640 2980 {}
N 460 2720 460 2980 {}
N 460 2720 640 2720 {}
N 280 2640 280 2980 {}
N 280 2640 640 2640 {}
N 600 2840 640 2840 {}
N 420 2840 460 2840 {}
N 240 2840 280 2840 {}
N 680 2870 1180 2870 {}
N 1220 2560 1220 2610 {}
N 1220 2640 1330 2640 {}
N 1330 2640 1330 2560 {}
N 1220 2670 1220 2950 {}
N 1220 2980 1330 2980 {}
N 1330 2980 1330 3060 {}
N 1220 3010 1220 3060 {}
N 1180 2640 1180 2980 {}
N 1220 2870 1580 2870 {}
N 1620 2560 1620 2610 {}
N 1620 2640 1730 2640 {}
N 1730 2640 1730 2560 {}
N 1620 2670 1620 2950 {}
N 1620 2980 1730 2980 {}
N 1730 2980 1730 3060 {}
N 1620 3010 1620 3060 {}
N 1580 2640 1580 2980 {}
N 1620 2870 1900 2870 {}
C {devices/lab_pin.sym} 200 2560 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 3060 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l41 sig_type=std_logic lab=SAE_I}
C {devices/lab_pin.sym} 420 2840 0 0 {name=l42 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 600 2840 0 0 {name=l43 sig_type=std_logic lab=WWL_R}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 2640 0 0 {name=M93 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 2720 0 0 {name=M94 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 660 2800 0 0 {name=M95 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 2980 0 0 {name=M96 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 2980 0 0 {name=M97 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 2980 0 0 {name=M98 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1050 2870 0 0 {name=l44 sig_type=std_logic lab=IDLE_EARLY}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 2640 0 0 {name=M99 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2980 0 0 {name=M100 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1480 2870 0 0 {name=l45 sig_type=std_logic lab=IDLE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 2640 0 0 {name=M101 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2980 0 0 {name=M102 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {9. Address hold, four identical bits} 2100 2440 0 0 0.3 0.3 {}
T {Transparent while ADDRESS_OPEN
is high. Pfets 0.84, nfets 0.42} 2450 2585 0 0 0.2 0.2 {}
T {Keeper, on while ADDRESS_OPEN
is low, 0.42/0.42. The decoder keeps
its row while an access runs
into the low phase.} 2910 2585 0 0 0.2 0.2 {}
T {0.84/1.68 drives the
decoder's inputs and
the spine} 3330 2585 0 0 0.2 0.2 {}
T {Pull-ups hvt 1.26 in series, IDLE_N next to
the output, pull-downs 0.42. The latches close
as soon as the controller raises an access
enable, before IDLE falls, so a short high
phase cannot pass the next address.} 1210 3340 0 0 0.2 0.2 {}
T {0.84/1.68 drives eight latch
gates} 1750 3440 0 0 0.2 0.2 {}
N 600 3300 1730 3300 {}
N 600 3800 1730 3800 {}
N 1080 3300 1080 3350 {}
N 1080 3410 1080 3430 {}
N 1080 3490 1080 3510 {}
N 1080 3570 1080 3690 {}
N 1080 3380 1190 3380 {}
N 1080 3460 1190 3460 {}
N 1080 3540 1190 3540 {}
N 1190 3540 1190 3300 {}
N 1080 3750 1080 3800 {}
N 1080 3720 1190 3720 {}
N 1190 3720 1190 3800 {}
N 900 3750 900 3800 {}
N 900 3720 1010 3720 {}
N 1010 3720 1010 3800 {}
N 720 3750 720 3800 {}
N 720 3720 830 3720 {}
N 830 3720 830 3800 {}
N 720 3690 720 3650 {}
N 720 3650 1080 3650 {}
N 900 3690 900 3650 {}
N 1040 3540 1040 3720 {}
N 860 3460 860 3720 {}
N 860 3460 1040 3460 {}
N 680 3380 680 3720 {}
N 680 3380 1040 3380 {}
N 1000 3580 1040 3580 {}
N 820 3580 860 3580 {}
N 640 3580 680 3580 {}
N 1080 3610 1580 3610 {}
N 1620 3300 1620 3350 {}
N 1620 3380 1730 3380 {}
N 1730 3380 1730 3300 {}
N 1620 3410 1620 3690 {}
N 1620 3720 1730 3720 {}
N 1730 3720 1730 3800 {}
N 1620 3750 1620 3800 {}
N 1580 3380 1580 3720 {}
N 1620 3610 1840 3610 {}
C {devices/lab_pin.sym} 600 3300 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 3800 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 3580 0 0 {name=l78 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 820 3580 0 0 {name=l79 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 1000 3580 0 0 {name=l80 sig_type=std_logic lab=IDLE_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 3380 0 0 {name=M147 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 3460 0 0 {name=M148 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 3540 0 0 {name=M149 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 3720 0 0 {name=M150 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 3720 0 0 {name=M151 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 3720 0 0 {name=M152 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1450 3610 0 0 {name=l81 sig_type=std_logic lab=ADDRESS_OPEN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 3380 0 0 {name=M153 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3720 0 0 {name=M154 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 3610 0 1 {name=l82 sig_type=std_logic lab=ADDRESS_OPEN_N}
N 2200 2560 3310 2560 {}
N 2200 3020 3310 3020 {}
N 2100 2790 2160 2790 {}
N 2160 2640 2160 2940 {}
N 2160 2640 2280 2640 {}
N 2160 2940 2280 2940 {}
N 2240 2720 2280 2720 {}
N 2240 2860 2280 2860 {}
N 2320 2560 2320 2610 {}
N 2320 2670 2320 2690 {}
N 2320 2750 2320 2830 {}
N 2320 2890 2320 2910 {}
N 2320 2970 2320 3020 {}
N 2320 2640 2430 2640 {}
N 2320 2720 2430 2720 {}
N 2430 2720 2430 2560 {}
N 2320 2860 2430 2860 {}
N 2320 2940 2430 2940 {}
N 2430 2860 2430 3020 {}
N 2320 2790 2780 2790 {}
N 2620 2640 2620 2940 {}
N 2620 2940 2620 3060 {}
N 2620 2640 2740 2640 {}
N 2620 2940 2740 2940 {}
N 2700 2720 2740 2720 {}
N 2700 2860 2740 2860 {}
N 2780 2560 2780 2610 {}
N 2780 2670 2780 2690 {}
N 2780 2750 2780 2830 {}
N 2780 2890 2780 2910 {}
N 2780 2970 2780 3020 {}
N 2780 2640 2890 2640 {}
N 2780 2720 2890 2720 {}
N 2890 2720 2890 2560 {}
N 2780 2860 2890 2860 {}
N 2780 2940 2890 2940 {}
N 2890 2860 2890 3020 {}
N 2780 2790 3160 2790 {}
N 3200 2560 3200 2610 {}
N 3200 2640 3310 2640 {}
N 3310 2640 3310 2560 {}
N 3200 2670 3200 2910 {}
N 3200 2940 3310 2940 {}
N 3310 2940 3310 3020 {}
N 3200 2970 3200 3020 {}
N 3160 2640 3160 2940 {}
N 3200 2790 3440 2790 {}
N 3440 2790 3500 2790 {}
N 3440 2790 3440 3060 {}
N 3440 3060 2620 3060 {}
C {devices/lab_pin.sym} 2200 2560 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 3020 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 2720 0 0 {name=l48 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {devices/lab_pin.sym} 2240 2860 0 0 {name=l49 sig_type=std_logic lab=ADDRESS_OPEN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 2640 0 0 {name=M103 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 2720 0 0 {name=M104 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2860 0 0 {name=M105 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2940 0 0 {name=M106 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2560 2790 0 0 {name=l50 sig_type=std_logic lab=A0_B}
C {devices/lab_pin.sym} 2700 2720 0 0 {name=l51 sig_type=std_logic lab=ADDRESS_OPEN}
C {devices/lab_pin.sym} 2700 2860 0 0 {name=l52 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3180 2640 0 0 {name=M107 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3180 2940 0 0 {name=M108 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2760 2640 0 0 {name=M109 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2760 2720 0 0 {name=M110 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2860 0 0 {name=M111 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 2940 0 0 {name=M112 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as bit 0} 4090 2585 0 0 0.2 0.2 {}
T {as bit 0} 4450 2585 0 0 0.2 0.2 {}
T {as bit 0} 4710 2585 0 0 0.2 0.2 {}
N 3840 2560 4690 2560 {}
N 3840 3020 4690 3020 {}
N 3740 2790 3800 2790 {}
N 3800 2640 3800 2940 {}
N 3800 2640 3920 2640 {}
N 3800 2940 3920 2940 {}
N 3880 2720 3920 2720 {}
N 3880 2860 3920 2860 {}
N 3960 2560 3960 2610 {}
N 3960 2670 3960 2690 {}
N 3960 2750 3960 2830 {}
N 3960 2890 3960 2910 {}
N 3960 2970 3960 3020 {}
N 3960 2640 4070 2640 {}
N 3960 2720 4070 2720 {}
N 4070 2720 4070 2560 {}
N 3960 2860 4070 2860 {}
N 3960 2940 4070 2940 {}
N 4070 2860 4070 3020 {}
N 3960 2790 4320 2790 {}
N 4160 2640 4160 2940 {}
N 4160 2940 4160 3060 {}
N 4160 2640 4280 2640 {}
N 4160 2940 4280 2940 {}
N 4240 2720 4280 2720 {}
N 4240 2860 4280 2860 {}
N 4320 2560 4320 2610 {}
N 4320 2670 4320 2690 {}
N 4320 2750 4320 2830 {}
N 4320 2890 4320 2910 {}
N 4320 2970 4320 3020 {}
N 4320 2640 4430 2640 {}
N 4320 2720 4430 2720 {}
N 4430 2720 4430 2560 {}
N 4320 2860 4430 2860 {}
N 4320 2940 4430 2940 {}
N 4430 2860 4430 3020 {}
N 4320 2790 4540 2790 {}
N 4580 2560 4580 2610 {}
N 4580 2640 4690 2640 {}
N 4690 2640 4690 2560 {}
N 4580 2670 4580 2910 {}
N 4580 2940 4690 2940 {}
N 4690 2940 4690 3020 {}
N 4580 2970 4580 3020 {}
N 4540 2640 4540 2940 {}
N 4580 2790 4760 2790 {}
N 4760 2790 4820 2790 {}
N 4760 2790 4760 3060 {}
N 4760 3060 4160 3060 {}
C {devices/lab_pin.sym} 3840 2560 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3840 3020 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 2720 0 0 {name=l55 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {devices/lab_pin.sym} 3880 2860 0 0 {name=l56 sig_type=std_logic lab=ADDRESS_OPEN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3940 2640 0 0 {name=M113 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3940 2720 0 0 {name=M114 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 2860 0 0 {name=M115 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 2940 0 0 {name=M116 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 4120 2790 0 0 {name=l57 sig_type=std_logic lab=A1_B}
C {devices/lab_pin.sym} 4240 2720 0 0 {name=l58 sig_type=std_logic lab=ADDRESS_OPEN}
C {devices/lab_pin.sym} 4240 2860 0 0 {name=l59 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4560 2640 0 0 {name=M117 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4560 2940 0 0 {name=M118 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4300 2640 0 0 {name=M119 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4300 2720 0 0 {name=M120 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2860 0 0 {name=M121 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 2940 0 0 {name=M122 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as bit 0} 2450 3325 0 0 0.2 0.2 {}
T {as bit 0} 2810 3325 0 0 0.2 0.2 {}
T {as bit 0} 3070 3325 0 0 0.2 0.2 {}
N 2200 3300 3050 3300 {}
N 2200 3760 3050 3760 {}
N 2100 3530 2160 3530 {}
N 2160 3380 2160 3680 {}
N 2160 3380 2280 3380 {}
N 2160 3680 2280 3680 {}
N 2240 3460 2280 3460 {}
N 2240 3600 2280 3600 {}
N 2320 3300 2320 3350 {}
N 2320 3410 2320 3430 {}
N 2320 3490 2320 3570 {}
N 2320 3630 2320 3650 {}
N 2320 3710 2320 3760 {}
N 2320 3380 2430 3380 {}
N 2320 3460 2430 3460 {}
N 2430 3460 2430 3300 {}
N 2320 3600 2430 3600 {}
N 2320 3680 2430 3680 {}
N 2430 3600 2430 3760 {}
N 2320 3530 2680 3530 {}
N 2520 3380 2520 3680 {}
N 2520 3680 2520 3800 {}
N 2520 3380 2640 3380 {}
N 2520 3680 2640 3680 {}
N 2600 3460 2640 3460 {}
N 2600 3600 2640 3600 {}
N 2680 3300 2680 3350 {}
N 2680 3410 2680 3430 {}
N 2680 3490 2680 3570 {}
N 2680 3630 2680 3650 {}
N 2680 3710 2680 3760 {}
N 2680 3380 2790 3380 {}
N 2680 3460 2790 3460 {}
N 2790 3460 2790 3300 {}
N 2680 3600 2790 3600 {}
N 2680 3680 2790 3680 {}
N 2790 3600 2790 3760 {}
N 2680 3530 2900 3530 {}
N 2940 3300 2940 3350 {}
N 2940 3380 3050 3380 {}
N 3050 3380 3050 3300 {}
N 2940 3410 2940 3650 {}
N 2940 3680 3050 3680 {}
N 3050 3680 3050 3760 {}
N 2940 3710 2940 3760 {}
N 2900 3380 2900 3680 {}
N 2940 3530 3120 3530 {}
N 3120 3530 3180 3530 {}
N 3120 3530 3120 3800 {}
N 3120 3800 2520 3800 {}
C {devices/lab_pin.sym} 2200 3300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2200 3760 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2240 3460 0 0 {name=l62 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {devices/lab_pin.sym} 2240 3600 0 0 {name=l63 sig_type=std_logic lab=ADDRESS_OPEN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 3380 0 0 {name=M123 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 3460 0 0 {name=M124 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3600 0 0 {name=M125 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 3680 0 0 {name=M126 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2480 3530 0 0 {name=l64 sig_type=std_logic lab=A2_B}
C {devices/lab_pin.sym} 2600 3460 0 0 {name=l65 sig_type=std_logic lab=ADDRESS_OPEN}
C {devices/lab_pin.sym} 2600 3600 0 0 {name=l66 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 3380 0 0 {name=M127 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2920 3680 0 0 {name=M128 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2660 3380 0 0 {name=M129 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2660 3460 0 0 {name=M130 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 3600 0 0 {name=M131 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 3680 0 0 {name=M132 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as bit 0} 4090 3325 0 0 0.2 0.2 {}
T {as bit 0} 4450 3325 0 0 0.2 0.2 {}
T {as bit 0} 4710 3325 0 0 0.2 0.2 {}
N 3840 3300 4690 3300 {}
N 3840 3760 4690 3760 {}
N 3740 3530 3800 3530 {}
N 3800 3380 3800 3680 {}
N 3800 3380 3920 3380 {}
N 3800 3680 3920 3680 {}
N 3880 3460 3920 3460 {}
N 3880 3600 3920 3600 {}
N 3960 3300 3960 3350 {}
N 3960 3410 3960 3430 {}
N 3960 3490 3960 3570 {}
N 3960 3630 3960 3650 {}
N 3960 3710 3960 3760 {}
N 3960 3380 4070 3380 {}
N 3960 3460 4070 3460 {}
N 4070 3460 4070 3300 {}
N 3960 3600 4070 3600 {}
N 3960 3680 4070 3680 {}
N 4070 3600 4070 3760 {}
N 3960 3530 4320 3530 {}
N 4160 3380 4160 3680 {}
N 4160 3680 4160 3800 {}
N 4160 3380 4280 3380 {}
N 4160 3680 4280 3680 {}
N 4240 3460 4280 3460 {}
N 4240 3600 4280 3600 {}
N 4320 3300 4320 3350 {}
N 4320 3410 4320 3430 {}
N 4320 3490 4320 3570 {}
N 4320 3630 4320 3650 {}
N 4320 3710 4320 3760 {}
N 4320 3380 4430 3380 {}
N 4320 3460 4430 3460 {}
N 4430 3460 4430 3300 {}
N 4320 3600 4430 3600 {}
N 4320 3680 4430 3680 {}
N 4430 3600 4430 3760 {}
N 4320 3530 4540 3530 {}
N 4580 3300 4580 3350 {}
N 4580 3380 4690 3380 {}
N 4690 3380 4690 3300 {}
N 4580 3410 4580 3650 {}
N 4580 3680 4690 3680 {}
N 4690 3680 4690 3760 {}
N 4580 3710 4580 3760 {}
N 4540 3380 4540 3680 {}
N 4580 3530 4760 3530 {}
N 4760 3530 4820 3530 {}
N 4760 3530 4760 3800 {}
N 4760 3800 4160 3800 {}
C {devices/lab_pin.sym} 3840 3300 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3840 3760 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3880 3460 0 0 {name=l69 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {devices/lab_pin.sym} 3880 3600 0 0 {name=l70 sig_type=std_logic lab=ADDRESS_OPEN}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3940 3380 0 0 {name=M133 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3940 3460 0 0 {name=M134 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 3600 0 0 {name=M135 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3940 3680 0 0 {name=M136 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 4120 3530 0 0 {name=l71 sig_type=std_logic lab=A3_B}
C {devices/lab_pin.sym} 4240 3460 0 0 {name=l72 sig_type=std_logic lab=ADDRESS_OPEN}
C {devices/lab_pin.sym} 4240 3600 0 0 {name=l73 sig_type=std_logic lab=ADDRESS_OPEN_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4560 3380 0 0 {name=M137 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4560 3680 0 0 {name=M138 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4300 3380 0 0 {name=M139 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4300 3460 0 0 {name=M140 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 3600 0 0 {name=M141 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 3680 0 0 {name=M142 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
