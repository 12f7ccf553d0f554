v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_write_driver: data latch and differential write bitline driver} 0 -560 0 0 0.5 0.5 {}
T {Written by scripts/gen_column_schematics.py; edit the script or its sizes, not this file} 0 -540 0 0 0.25 0.25 {}
T {The data latch is closed while WDE is high, so D may move after the hold time without reaching the bitlines} 0 -520 0 0 0.25 0.25 {}
T {Driver pfet_01v8_hvt 3/0.15 brings WBL or WBLB to 90% of VDD 0.4 ns after WDE at ss} 0 -500 0 0 0.25 0.25 {}
T {Driver nfet_01v8 1/0.15 holds the 0 side within 1 mV of VSS while a cell flips through its access device} 0 -480 0 0 0.25 0.25 {}
T {The NAND gates hold both bitlines at VSS while WDE is low, and every pull-up is hvt for standby} 0 -460 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -280 0 0 {name=p2 lab=WDE}
C {devices/opin.sym} 0 -260 0 0 {name=p3 lab=WBL}
C {devices/opin.sym} 0 -240 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=VSS}
T {write enable inverter} 220 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -300 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l2 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l3 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l5 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l6 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {data latch, transparent while WDE is low} 220 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 20 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -10 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 20 0 0 {name=l10 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 280 50 0 1 {name=l11 sig_type=std_logic lab=LATCH_IN_P}
C {devices/lab_pin.sym} 280 20 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 20 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -10 0 1 {name=l13 sig_type=std_logic lab=LATCH_IN_P}
C {devices/lab_pin.sym} 500 20 0 0 {name=l14 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 540 50 0 1 {name=l15 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 540 20 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 20 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -10 0 1 {name=l17 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 760 20 0 0 {name=l18 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 800 50 0 1 {name=l19 sig_type=std_logic lab=LATCH_IN_N}
C {devices/lab_pin.sym} 800 20 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 20 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -10 0 1 {name=l21 sig_type=std_logic lab=LATCH_IN_N}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 20 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -10 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 20 0 0 {name=l26 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l27 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1320 20 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 20 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -10 0 1 {name=l29 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1540 20 0 0 {name=l30 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 1580 50 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 160 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 160 0 0 {name=l34 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 280 190 0 1 {name=l35 sig_type=std_logic lab=LATCH_HOLD_P}
C {devices/lab_pin.sym} 280 160 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 160 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l37 sig_type=std_logic lab=LATCH_HOLD_P}
C {devices/lab_pin.sym} 500 160 0 0 {name=l38 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 540 190 0 1 {name=l39 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 540 160 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 160 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 130 0 1 {name=l41 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 760 160 0 0 {name=l42 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 800 190 0 1 {name=l43 sig_type=std_logic lab=LATCH_HOLD_N}
C {devices/lab_pin.sym} 800 160 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l45 sig_type=std_logic lab=LATCH_HOLD_N}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l46 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {WBL gate and driver} 220 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 480 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 480 0 0 {name=l50 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 280 510 0 1 {name=l51 sig_type=std_logic lab=WBL_DRIVE_B}
C {devices/lab_pin.sym} 280 480 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 480 0 0 {name=M14 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 480 0 0 {name=l54 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 540 510 0 1 {name=l55 sig_type=std_logic lab=WBL_DRIVE_B}
C {devices/lab_pin.sym} 540 480 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=M15 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l57 sig_type=std_logic lab=WBL_DRIVE_B}
C {devices/lab_pin.sym} 760 480 0 0 {name=l58 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 800 510 0 1 {name=l59 sig_type=std_logic lab=WBL_STACK}
C {devices/lab_pin.sym} 800 480 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=l61 sig_type=std_logic lab=WBL_STACK}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l62 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 1060 510 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 480 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l66 sig_type=std_logic lab=WBL_DRIVE_B}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l67 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l69 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l70 sig_type=std_logic lab=WBL_DRIVE_B}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {WBLB gate and driver} 220 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 800 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 800 0 0 {name=l74 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 280 830 0 1 {name=l75 sig_type=std_logic lab=WBLB_DRIVE_B}
C {devices/lab_pin.sym} 280 800 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 800 0 0 {name=M20 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 800 0 0 {name=l78 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 540 830 0 1 {name=l79 sig_type=std_logic lab=WBLB_DRIVE_B}
C {devices/lab_pin.sym} 540 800 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=M21 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l81 sig_type=std_logic lab=WBLB_DRIVE_B}
C {devices/lab_pin.sym} 760 800 0 0 {name=l82 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 800 830 0 1 {name=l83 sig_type=std_logic lab=WBLB_STACK}
C {devices/lab_pin.sym} 800 800 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=M22 W=1.26 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 770 0 1 {name=l85 sig_type=std_logic lab=WBLB_STACK}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l86 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 1060 830 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 800 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 800 0 0 {name=M23 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l90 sig_type=std_logic lab=WBLB_DRIVE_B}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l91 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 770 0 1 {name=l93 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l94 sig_type=std_logic lab=WBLB_DRIVE_B}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l96 sig_type=std_logic lab=VSS}
