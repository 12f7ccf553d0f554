v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_sense: skewed inverter and falling-edge output register} 0 -560 0 0 0.5 0.5 {}
T {Written by scripts/gen_column_schematics.py; edit the script or its sizes, not this file} 0 -540 0 0 0.25 0.25 {}
T {The skewed inverter uses long channels, pfet_01v8_lvt 0.42/0.35 against nfet_01v8 0.8/0.5, for a trip point of 0.47 to 0.57 of VDD over the five corners} 0 -520 0 0 0.25 0.25 {}
T {Its pull-up is on in standby with RBL parked, so it may be lvt. With hvt or standard pull-ups the trip point left the window at sf or fs} 0 -500 0 0 0.25 0.25 {}
T {Master and slave are clocked inverters. The master opens on SAE_D, after the slave has closed on SAE_B, so the rise of SAE never reaches Q} 0 -480 0 0 0.25 0.25 {}
T {Slave input stack and Q buffer are wide for a clock to Q of 0.39 ns at ss into 10 fF} 0 -460 0 0 0.25 0.25 {}
T {Every other pull-up is hvt, and the block leaks 0.28 nA at ff in standby} 0 -440 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} 0 -280 0 0 {name=p2 lab=SAE}
C {devices/opin.sym} 0 -260 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=VSS}
T {skewed inverter} 220 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -300 0 0 {name=M1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l2 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l3 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M2 W=0.8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l5 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l6 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {sense enable inverters} 220 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 20 0 0 {name=M3 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 20 0 0 {name=l10 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 280 50 0 1 {name=l11 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 280 20 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 20 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l13 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 500 20 0 0 {name=l14 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 540 50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 20 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 20 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 20 0 0 {name=l18 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 800 50 0 1 {name=l19 sig_type=std_logic lab=SAE_D}
C {devices/lab_pin.sym} 800 20 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 20 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l21 sig_type=std_logic lab=SAE_D}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l22 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {master, transparent while SAE is high} 220 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 340 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 310 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 340 0 0 {name=l26 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 280 370 0 1 {name=l27 sig_type=std_logic lab=MASTER_IN_P}
C {devices/lab_pin.sym} 280 340 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 340 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 310 0 1 {name=l29 sig_type=std_logic lab=MASTER_IN_P}
C {devices/lab_pin.sym} 500 340 0 0 {name=l30 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 540 370 0 1 {name=l31 sig_type=std_logic lab=MASTER_B}
C {devices/lab_pin.sym} 540 340 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 340 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 310 0 1 {name=l33 sig_type=std_logic lab=MASTER_B}
C {devices/lab_pin.sym} 760 340 0 0 {name=l34 sig_type=std_logic lab=SAE_D}
C {devices/lab_pin.sym} 800 370 0 1 {name=l35 sig_type=std_logic lab=MASTER_IN_N}
C {devices/lab_pin.sym} 800 340 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 340 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 310 0 1 {name=l37 sig_type=std_logic lab=MASTER_IN_N}
C {devices/lab_pin.sym} 1020 340 0 0 {name=l38 sig_type=std_logic lab=SO}
C {devices/lab_pin.sym} 1060 370 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 340 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 310 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l42 sig_type=std_logic lab=MASTER_B}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l43 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 1320 340 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 340 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 310 0 1 {name=l45 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 1540 340 0 0 {name=l46 sig_type=std_logic lab=MASTER_B}
C {devices/lab_pin.sym} 1580 370 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 340 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 480 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 480 0 0 {name=l50 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 280 510 0 1 {name=l51 sig_type=std_logic lab=MASTER_HOLD_P}
C {devices/lab_pin.sym} 280 480 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 480 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l53 sig_type=std_logic lab=MASTER_HOLD_P}
C {devices/lab_pin.sym} 500 480 0 0 {name=l54 sig_type=std_logic lab=SAE_D}
C {devices/lab_pin.sym} 540 510 0 1 {name=l55 sig_type=std_logic lab=MASTER_B}
C {devices/lab_pin.sym} 540 480 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l57 sig_type=std_logic lab=MASTER_B}
C {devices/lab_pin.sym} 760 480 0 0 {name=l58 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 800 510 0 1 {name=l59 sig_type=std_logic lab=MASTER_HOLD_N}
C {devices/lab_pin.sym} 800 480 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l61 sig_type=std_logic lab=MASTER_HOLD_N}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l62 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {slave, transparent while SAE is low} 220 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 800 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 800 0 0 {name=l66 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 280 830 0 1 {name=l67 sig_type=std_logic lab=SLAVE_IN_P}
C {devices/lab_pin.sym} 280 800 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 800 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l69 sig_type=std_logic lab=SLAVE_IN_P}
C {devices/lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 540 830 0 1 {name=l71 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 540 800 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l73 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 760 800 0 0 {name=l74 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 800 830 0 1 {name=l75 sig_type=std_logic lab=SLAVE_IN_N}
C {devices/lab_pin.sym} 800 800 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l77 sig_type=std_logic lab=SLAVE_IN_N}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l78 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 800 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l82 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l83 sig_type=std_logic lab=SLAVE}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l85 sig_type=std_logic lab=SLAVE}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l86 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 940 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 910 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 940 0 0 {name=l90 sig_type=std_logic lab=SLAVE}
C {devices/lab_pin.sym} 280 970 0 1 {name=l91 sig_type=std_logic lab=SLAVE_HOLD_P}
C {devices/lab_pin.sym} 280 940 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 940 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 910 0 1 {name=l93 sig_type=std_logic lab=SLAVE_HOLD_P}
C {devices/lab_pin.sym} 500 940 0 0 {name=l94 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 540 970 0 1 {name=l95 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 540 940 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 940 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 910 0 1 {name=l97 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 760 940 0 0 {name=l98 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 800 970 0 1 {name=l99 sig_type=std_logic lab=SLAVE_HOLD_N}
C {devices/lab_pin.sym} 800 940 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 940 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 910 0 1 {name=l101 sig_type=std_logic lab=SLAVE_HOLD_N}
C {devices/lab_pin.sym} 1020 940 0 0 {name=l102 sig_type=std_logic lab=SLAVE}
C {devices/lab_pin.sym} 1060 970 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 940 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {Q buffer} 220 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 1260 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 1230 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 1260 0 0 {name=l106 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 280 1290 0 1 {name=l107 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 280 1260 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 1260 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1230 0 1 {name=l109 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 500 1260 0 0 {name=l110 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_pin.sym} 540 1290 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1260 0 1 {name=l112 sig_type=std_logic lab=VSS}
