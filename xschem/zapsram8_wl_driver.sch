v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_wl_driver: read and write wordline gates} 0 -520 0 0 0.5 0.5 {}
T {Written by scripts/gen_row_schematics.py; edit the script, not this file} 0 -500 0 0 0.25 0.25 {}
T {The enable is the late input and drives the nfet next to the NAND output} 0 -480 0 0 0.25 0.25 {}
T {SEL sees 1 um of nfet and 1 um of pfet on each NAND, to keep the decoder's load small} 0 -460 0 0 0.25 0.25 {}
T {Driver pull-ups (pfet_01v8_hvt 4 and 6 um) set the 0.5 ns rise at ss on 16 cells} 0 -440 0 0 0.25 0.25 {}
T {Pull-downs of 1.5 and 2.5 um take the wordlines below 10% of VDD within 0.5 ns at ss, which idle waits for} 0 -420 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=RWL_EN}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=WWL_EN}
C {devices/opin.sym} 0 -320 0 0 {name=p4 lab=RWL}
C {devices/opin.sym} 0 -300 0 0 {name=p5 lab=WWL}
C {devices/iopin.sym} 0 -280 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 -260 0 0 {name=p7 lab=VSS}
T {read wordline} 200 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l2 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 260 30 0 1 {name=l3 sig_type=std_logic lab=RWL_N}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 sig_type=std_logic lab=RWL_N}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 140 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 110 0 1 {name=l9 sig_type=std_logic lab=RWL_N}
C {devices/lab_pin.sym} 220 140 0 0 {name=l10 sig_type=std_logic lab=RWL_EN}
C {devices/lab_pin.sym} 260 170 0 1 {name=l11 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 260 140 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 210 0 1 {name=l13 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 220 240 0 0 {name=l14 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 260 270 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 240 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 0 0 0 {name=l18 sig_type=std_logic lab=RWL_N}
C {devices/lab_pin.sym} 580 30 0 1 {name=l19 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 580 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 140 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 110 0 1 {name=l21 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 540 140 0 0 {name=l22 sig_type=std_logic lab=RWL_N}
C {devices/lab_pin.sym} 580 170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 140 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {write wordline} 200 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 520 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 520 0 0 {name=l26 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 260 550 0 1 {name=l27 sig_type=std_logic lab=WWL_N}
C {devices/lab_pin.sym} 260 520 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 520 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 490 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 520 0 0 {name=l30 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 380 550 0 1 {name=l31 sig_type=std_logic lab=WWL_N}
C {devices/lab_pin.sym} 380 520 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 660 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 630 0 1 {name=l33 sig_type=std_logic lab=WWL_N}
C {devices/lab_pin.sym} 220 660 0 0 {name=l34 sig_type=std_logic lab=WWL_EN}
C {devices/lab_pin.sym} 260 690 0 1 {name=l35 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 260 660 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 760 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 730 0 1 {name=l37 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 220 760 0 0 {name=l38 sig_type=std_logic lab=SEL}
C {devices/lab_pin.sym} 260 790 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 760 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 520 0 0 {name=M11 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 490 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 520 0 0 {name=l42 sig_type=std_logic lab=WWL_N}
C {devices/lab_pin.sym} 580 550 0 1 {name=l43 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 580 520 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 660 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 1 {name=l45 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 540 660 0 0 {name=l46 sig_type=std_logic lab=WWL_N}
C {devices/lab_pin.sym} 580 690 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 660 0 1 {name=l48 sig_type=std_logic lab=VSS}
