v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_core_ctrl: core buffers, interlock and idle} 0 -520 0 0 0.5 0.5 {}
T {Written by scripts/gen_row_schematics.py; edit the script, not this file} 0 -500 0 0 0.25 0.25 {}
T {Two-inverter buffers sized for 16 loads and about 10 fF of wire within 0.4 ns at ss} 0 -480 0 0 0.25 0.25 {}
T {PARK_I = PARK and PRE_N_I, PRE_N_I = PRE_N or PARK_I, so each waits for the other to release} 0 -460 0 0 0.25 0.25 {}
T {The replica rows match a real row, 16 read-buffer or 32 access gates plus a 10 fF MIM stand-in for the wire until the array is drawn} 0 -440 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=PARK}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=RWL_EN}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=SAE}
C {devices/ipin.sym} 0 -300 0 0 {name=p5 lab=WWL_EN}
C {devices/ipin.sym} 0 -280 0 0 {name=p6 lab=WDE}
C {devices/ipin.sym} 0 -260 0 0 {name=p7 lab=ADDR0}
C {devices/ipin.sym} 0 -240 0 0 {name=p8 lab=ADDR1}
C {devices/ipin.sym} 0 -220 0 0 {name=p9 lab=ADDR2}
C {devices/ipin.sym} 0 -200 0 0 {name=p10 lab=ADDR3}
C {devices/opin.sym} 0 -180 0 0 {name=p11 lab=PRE_N_I}
C {devices/opin.sym} 0 -160 0 0 {name=p12 lab=PARK_I}
C {devices/opin.sym} 0 -140 0 0 {name=p13 lab=RWL_EN_I}
C {devices/opin.sym} 0 -120 0 0 {name=p14 lab=SAE_I}
C {devices/opin.sym} 0 -100 0 0 {name=p15 lab=WWL_EN_I}
C {devices/opin.sym} 0 -80 0 0 {name=p16 lab=WDE_I}
C {devices/opin.sym} 0 -60 0 0 {name=p17 lab=A0}
C {devices/opin.sym} 0 -40 0 0 {name=p18 lab=A1}
C {devices/opin.sym} 0 -20 0 0 {name=p19 lab=A2}
C {devices/opin.sym} 0 0 0 0 {name=p20 lab=A3}
C {devices/opin.sym} 0 20 0 0 {name=p21 lab=IDLE}
C {devices/iopin.sym} 0 40 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} 0 60 0 0 {name=p23 lab=VSS}
T {enable and address buffers} 200 -120 0 0 0.3 0.3 {}
T {RWL_EN} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=RWL_EN_N}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 110 0 1 {name=l5 sig_type=std_logic lab=RWL_EN_N}
C {devices/lab_pin.sym} 220 140 0 0 {name=l6 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 260 170 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 140 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=M3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=RWL_EN_N}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=RWL_EN_I}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 110 0 1 {name=l13 sig_type=std_logic lab=RWL_EN_I}
C {devices/lab_pin.sym} 460 140 0 0 {name=l14 sig_type=std_logic lab=RWL_EN_N}
C {devices/lab_pin.sym} 500 170 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 140 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {WWL_EN} 760 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=M5 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 sig_type=std_logic lab=WWL_EN_N}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 110 0 1 {name=l21 sig_type=std_logic lab=WWL_EN_N}
C {devices/lab_pin.sym} 780 140 0 0 {name=l22 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 820 170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 0 0 0 {name=M7 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l26 sig_type=std_logic lab=WWL_EN_N}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l27 sig_type=std_logic lab=WWL_EN_I}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 140 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 110 0 1 {name=l29 sig_type=std_logic lab=WWL_EN_I}
C {devices/lab_pin.sym} 1020 140 0 0 {name=l30 sig_type=std_logic lab=WWL_EN_N}
C {devices/lab_pin.sym} 1060 170 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {SAE} 1320 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 0 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -30 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l34 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l35 sig_type=std_logic lab=SAE_N}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 140 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 110 0 1 {name=l37 sig_type=std_logic lab=SAE_N}
C {devices/lab_pin.sym} 1340 140 0 0 {name=l38 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1380 170 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 140 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=M11 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l42 sig_type=std_logic lab=SAE_N}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l43 sig_type=std_logic lab=SAE_I}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 140 0 0 {name=M12 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 110 0 1 {name=l45 sig_type=std_logic lab=SAE_I}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l46 sig_type=std_logic lab=SAE_N}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 140 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {WDE} 1880 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 0 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l50 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 1940 30 0 1 {name=l51 sig_type=std_logic lab=WDE_N}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1920 140 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 110 0 1 {name=l53 sig_type=std_logic lab=WDE_N}
C {devices/lab_pin.sym} 1900 140 0 0 {name=l54 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 1940 170 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1940 140 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 0 0 0 {name=M15 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l58 sig_type=std_logic lab=WDE_N}
C {devices/lab_pin.sym} 2180 30 0 1 {name=l59 sig_type=std_logic lab=WDE_I}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 140 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 110 0 1 {name=l61 sig_type=std_logic lab=WDE_I}
C {devices/lab_pin.sym} 2140 140 0 0 {name=l62 sig_type=std_logic lab=WDE_N}
C {devices/lab_pin.sym} 2180 170 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 140 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {ADDR0} 2440 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 0 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l66 sig_type=std_logic lab=ADDR0}
C {devices/lab_pin.sym} 2500 30 0 1 {name=l67 sig_type=std_logic lab=ADDR0_N}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 140 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 110 0 1 {name=l69 sig_type=std_logic lab=ADDR0_N}
C {devices/lab_pin.sym} 2460 140 0 0 {name=l70 sig_type=std_logic lab=ADDR0}
C {devices/lab_pin.sym} 2500 170 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 140 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2720 0 0 0 {name=M19 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2740 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2700 0 0 0 {name=l74 sig_type=std_logic lab=ADDR0_N}
C {devices/lab_pin.sym} 2740 30 0 1 {name=l75 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2720 140 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 110 0 1 {name=l77 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 2700 140 0 0 {name=l78 sig_type=std_logic lab=ADDR0_N}
C {devices/lab_pin.sym} 2740 170 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2740 140 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {ADDR1} 3000 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3040 0 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 -30 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l82 sig_type=std_logic lab=ADDR1}
C {devices/lab_pin.sym} 3060 30 0 1 {name=l83 sig_type=std_logic lab=ADDR1_N}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 140 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 110 0 1 {name=l85 sig_type=std_logic lab=ADDR1_N}
C {devices/lab_pin.sym} 3020 140 0 0 {name=l86 sig_type=std_logic lab=ADDR1}
C {devices/lab_pin.sym} 3060 170 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 140 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3280 0 0 0 {name=M23 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l90 sig_type=std_logic lab=ADDR1_N}
C {devices/lab_pin.sym} 3300 30 0 1 {name=l91 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 3300 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3280 140 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3300 110 0 1 {name=l93 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 3260 140 0 0 {name=l94 sig_type=std_logic lab=ADDR1_N}
C {devices/lab_pin.sym} 3300 170 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3300 140 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {ADDR2} 3560 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 0 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l98 sig_type=std_logic lab=ADDR2}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l99 sig_type=std_logic lab=ADDR2_N}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 140 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 110 0 1 {name=l101 sig_type=std_logic lab=ADDR2_N}
C {devices/lab_pin.sym} 3580 140 0 0 {name=l102 sig_type=std_logic lab=ADDR2}
C {devices/lab_pin.sym} 3620 170 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 140 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3840 0 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3860 -30 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3820 0 0 0 {name=l106 sig_type=std_logic lab=ADDR2_N}
C {devices/lab_pin.sym} 3860 30 0 1 {name=l107 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 3860 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3840 140 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3860 110 0 1 {name=l109 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 3820 140 0 0 {name=l110 sig_type=std_logic lab=ADDR2_N}
C {devices/lab_pin.sym} 3860 170 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3860 140 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {ADDR3} 4120 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4160 0 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4180 -30 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4140 0 0 0 {name=l114 sig_type=std_logic lab=ADDR3}
C {devices/lab_pin.sym} 4180 30 0 1 {name=l115 sig_type=std_logic lab=ADDR3_N}
C {devices/lab_pin.sym} 4180 0 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4160 140 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 110 0 1 {name=l117 sig_type=std_logic lab=ADDR3_N}
C {devices/lab_pin.sym} 4140 140 0 0 {name=l118 sig_type=std_logic lab=ADDR3}
C {devices/lab_pin.sym} 4180 170 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4180 140 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4400 0 0 0 {name=M31 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l122 sig_type=std_logic lab=ADDR3_N}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l123 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4400 140 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 110 0 1 {name=l125 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 4380 140 0 0 {name=l126 sig_type=std_logic lab=ADDR3_N}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4420 140 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {precharge and park interlock} 200 420 0 0 0.3 0.3 {}
T {NOR pull-ups are 4 um in series, because every precharge waits for this rise} 200 440 0 0 0.25 0.25 {}
T {The NAND's PRE_N_I nfet is 0.5 um long, so PARK_I rises only once PRE_N_I is near VDD} 200 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 560 0 0 {name=M33 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 530 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 560 0 0 {name=l130 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 260 590 0 1 {name=l131 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 260 560 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 660 0 0 {name=M34 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 1 {name=l133 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 220 660 0 0 {name=l134 sig_type=std_logic lab=PARK_I}
C {devices/lab_pin.sym} 260 690 0 1 {name=l135 sig_type=std_logic lab=PRE_N_X}
C {devices/lab_pin.sym} 260 660 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 770 0 1 {name=l137 sig_type=std_logic lab=PRE_N_X}
C {devices/lab_pin.sym} 220 800 0 0 {name=l138 sig_type=std_logic lab=PARK_I}
C {devices/lab_pin.sym} 260 830 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 800 0 0 {name=M36 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 770 0 1 {name=l141 sig_type=std_logic lab=PRE_N_X}
C {devices/lab_pin.sym} 340 800 0 0 {name=l142 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 380 830 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 560 0 0 {name=M37 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 530 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 560 0 0 {name=l146 sig_type=std_logic lab=PRE_N_X}
C {devices/lab_pin.sym} 620 590 0 1 {name=l147 sig_type=std_logic lab=PRE_N_I}
C {devices/lab_pin.sym} 620 560 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M38 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l149 sig_type=std_logic lab=PRE_N_I}
C {devices/lab_pin.sym} 580 700 0 0 {name=l150 sig_type=std_logic lab=PRE_N_X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 700 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 560 0 0 {name=M39 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 960 530 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 560 0 0 {name=l154 sig_type=std_logic lab=PRE_N_I}
C {devices/lab_pin.sym} 960 590 0 1 {name=l155 sig_type=std_logic lab=PARK_X}
C {devices/lab_pin.sym} 960 560 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1060 560 0 0 {name=M40 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 530 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 560 0 0 {name=l158 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l159 sig_type=std_logic lab=PARK_X}
C {devices/lab_pin.sym} 1080 560 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 940 700 0 0 {name=M41 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 670 0 1 {name=l161 sig_type=std_logic lab=PARK_X}
C {devices/lab_pin.sym} 920 700 0 0 {name=l162 sig_type=std_logic lab=PRE_N_I}
C {devices/lab_pin.sym} 960 730 0 1 {name=l163 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 960 700 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 940 800 0 0 {name=M42 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 770 0 1 {name=l165 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 920 800 0 0 {name=l166 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 960 830 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 560 0 0 {name=M43 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 530 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 560 0 0 {name=l170 sig_type=std_logic lab=PARK_X}
C {devices/lab_pin.sym} 1280 590 0 1 {name=l171 sig_type=std_logic lab=PARK_I}
C {devices/lab_pin.sym} 1280 560 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 700 0 0 {name=M44 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 670 0 1 {name=l173 sig_type=std_logic lab=PARK_I}
C {devices/lab_pin.sym} 1240 700 0 0 {name=l174 sig_type=std_logic lab=PARK_X}
C {devices/lab_pin.sym} 1280 730 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {replica wordlines, SEL tied high} 200 1060 0 0 0.3 0.3 {}
C {zapsram8_wl_driver.sym} 400 1200 0 0 {name=x1}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l178 sig_type=std_logic lab=RWL_EN_I}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l179 sig_type=std_logic lab=WWL_EN_I}
C {devices/lab_pin.sym} 480 1140 0 1 {name=l180 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l181 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 1260 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {16 read-buffer gates} 700 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 1160 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l185 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 760 1190 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1160 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1160 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1160 0 0 {name=l189 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 920 1190 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1160 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 1160 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 1130 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 1160 0 0 {name=l193 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 1080 1190 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1160 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1160 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 1130 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l197 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 1240 1190 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1160 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 1160 0 0 {name=M49 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1400 1130 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 1160 0 0 {name=l201 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 1400 1190 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1160 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 1160 0 0 {name=M50 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1560 1130 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1160 0 0 {name=l205 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 1560 1190 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 1160 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1160 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1160 0 0 {name=l209 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 1720 1190 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1160 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 1160 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1880 1130 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1160 0 0 {name=l213 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 1880 1190 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1160 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2020 1160 0 0 {name=M53 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 1130 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1160 0 0 {name=l217 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 2040 1190 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1160 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 1160 0 0 {name=M54 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2200 1130 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 1160 0 0 {name=l221 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 2200 1190 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 1160 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1160 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2360 1130 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1160 0 0 {name=l225 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 2360 1190 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1160 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1160 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1160 0 0 {name=l229 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 2520 1190 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 1160 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 1160 0 0 {name=M57 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 1130 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 1160 0 0 {name=l233 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 2680 1190 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 1160 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2820 1160 0 0 {name=M58 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2840 1130 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 1160 0 0 {name=l237 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 2840 1190 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 1160 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 1160 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3000 1130 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 1160 0 0 {name=l241 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 3000 1190 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 1160 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 1160 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3160 1130 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 1160 0 0 {name=l245 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 3160 1190 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1160 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1160 0 0 {name=C61 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1130 0 1 {name=l248 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 3400 1190 0 1 {name=l249 sig_type=std_logic lab=VSS}
T {32 access gates} 700 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 740 1400 0 0 {name=M62 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1370 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1400 0 0 {name=l251 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 760 1430 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1400 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1400 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1370 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l255 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 920 1430 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1400 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1400 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1370 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 1400 0 0 {name=l259 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1080 1430 0 1 {name=l260 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1400 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1400 0 0 {name=M65 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1370 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1400 0 0 {name=l263 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1240 1430 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1400 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1400 0 0 {name=M66 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1370 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 1400 0 0 {name=l267 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1400 1430 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1400 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1400 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1370 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l271 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1560 1430 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 1400 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1370 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1400 0 0 {name=l275 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1720 1430 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1400 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1400 0 0 {name=M69 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1370 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1400 0 0 {name=l279 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1880 1430 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1400 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1400 0 0 {name=M70 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1370 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l283 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2040 1430 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1400 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1400 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1370 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 1400 0 0 {name=l287 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2200 1430 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 1400 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1400 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1370 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1400 0 0 {name=l291 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2360 1430 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1400 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=M73 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1370 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l295 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2520 1430 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1400 0 0 {name=M74 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1370 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 1400 0 0 {name=l299 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2680 1430 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 1400 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1400 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1370 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 1400 0 0 {name=l303 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2840 1430 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 1400 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1400 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1370 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 1400 0 0 {name=l307 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 3000 1430 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 1400 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1400 0 0 {name=M77 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1370 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 1400 0 0 {name=l311 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 3160 1430 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1400 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 740 1560 0 0 {name=M78 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 1530 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 1560 0 0 {name=l315 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 760 1590 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 1560 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=M79 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l319 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 1560 0 0 {name=M80 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1530 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 1560 0 0 {name=l323 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1080 1590 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 1560 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1560 0 0 {name=M81 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1530 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 1560 0 0 {name=l327 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1240 1590 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 1560 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1560 0 0 {name=M82 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1530 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l331 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1400 1590 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1560 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1560 0 0 {name=M83 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1530 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l335 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1560 1590 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 1560 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1560 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1530 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 1560 0 0 {name=l339 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1720 1590 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 1560 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1560 0 0 {name=M85 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 1530 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1840 1560 0 0 {name=l343 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 1880 1590 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1880 1560 0 1 {name=l345 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2020 1560 0 0 {name=M86 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1530 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l347 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2040 1590 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 1560 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2180 1560 0 0 {name=M87 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1530 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2160 1560 0 0 {name=l351 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2200 1590 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2200 1560 0 1 {name=l353 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1560 0 0 {name=M88 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1530 0 1 {name=l354 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1560 0 0 {name=l355 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2360 1590 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2360 1560 0 1 {name=l357 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1560 0 0 {name=M89 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1530 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1560 0 0 {name=l359 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2520 1590 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 1560 0 1 {name=l361 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2660 1560 0 0 {name=M90 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1530 0 1 {name=l362 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2640 1560 0 0 {name=l363 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2680 1590 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 1560 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2820 1560 0 0 {name=M91 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 1530 0 1 {name=l366 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2800 1560 0 0 {name=l367 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 2840 1590 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 1560 0 1 {name=l369 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2980 1560 0 0 {name=M92 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 1530 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 1560 0 0 {name=l371 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 3000 1590 0 1 {name=l372 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3000 1560 0 1 {name=l373 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1560 0 0 {name=M93 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1530 0 1 {name=l374 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3120 1560 0 0 {name=l375 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 3160 1590 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3160 1560 0 1 {name=l377 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 1400 0 0 {name=C94 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 1370 0 1 {name=l378 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 3400 1430 0 1 {name=l379 sig_type=std_logic lab=VSS}
T {idle} 200 1800 0 0 0.3 0.3 {}
T {The wide WWL_R pull-down and three series pull-ups put the NOR's trip point low, and two inverters add the delay that brings the replica WWL below 10% of VDD before IDLE rises} 200 1820 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 1900 0 0 {name=M95 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1870 0 1 {name=l380 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l381 sig_type=std_logic lab=SAE_I}
C {devices/lab_pin.sym} 260 1930 0 1 {name=l382 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 260 1900 0 1 {name=l383 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 2000 0 0 {name=M96 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1970 0 1 {name=l384 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l385 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 260 2030 0 1 {name=l386 sig_type=std_logic lab=stack_4}
C {devices/lab_pin.sym} 260 2000 0 1 {name=l387 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 2100 0 0 {name=M97 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 2070 0 1 {name=l388 sig_type=std_logic lab=stack_4}
C {devices/lab_pin.sym} 220 2100 0 0 {name=l389 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 260 2130 0 1 {name=l390 sig_type=std_logic lab=IDLE_EARLY}
C {devices/lab_pin.sym} 260 2100 0 1 {name=l391 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 2240 0 0 {name=M98 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2210 0 1 {name=l392 sig_type=std_logic lab=IDLE_EARLY}
C {devices/lab_pin.sym} 220 2240 0 0 {name=l393 sig_type=std_logic lab=WWL_R}
C {devices/lab_pin.sym} 260 2270 0 1 {name=l394 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 2240 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 2240 0 0 {name=M99 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2210 0 1 {name=l396 sig_type=std_logic lab=IDLE_EARLY}
C {devices/lab_pin.sym} 340 2240 0 0 {name=l397 sig_type=std_logic lab=RWL_R}
C {devices/lab_pin.sym} 380 2270 0 1 {name=l398 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 2240 0 1 {name=l399 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 2240 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 2210 0 1 {name=l400 sig_type=std_logic lab=IDLE_EARLY}
C {devices/lab_pin.sym} 460 2240 0 0 {name=l401 sig_type=std_logic lab=SAE_I}
C {devices/lab_pin.sym} 500 2270 0 1 {name=l402 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 2240 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 640 1900 0 0 {name=M101 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 660 1870 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1900 0 0 {name=l405 sig_type=std_logic lab=IDLE_EARLY}
C {devices/lab_pin.sym} 660 1930 0 1 {name=l406 sig_type=std_logic lab=IDLE_N}
C {devices/lab_pin.sym} 660 1900 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 640 2040 0 0 {name=M102 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2010 0 1 {name=l408 sig_type=std_logic lab=IDLE_N}
C {devices/lab_pin.sym} 620 2040 0 0 {name=l409 sig_type=std_logic lab=IDLE_EARLY}
C {devices/lab_pin.sym} 660 2070 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 2040 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1900 0 0 {name=M103 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1870 0 1 {name=l412 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1900 0 0 {name=l413 sig_type=std_logic lab=IDLE_N}
C {devices/lab_pin.sym} 900 1930 0 1 {name=l414 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 900 1900 0 1 {name=l415 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 2040 0 0 {name=M104 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2010 0 1 {name=l416 sig_type=std_logic lab=IDLE}
C {devices/lab_pin.sym} 860 2040 0 0 {name=l417 sig_type=std_logic lab=IDLE_N}
C {devices/lab_pin.sym} 900 2070 0 1 {name=l418 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 2040 0 1 {name=l419 sig_type=std_logic lab=VSS}
