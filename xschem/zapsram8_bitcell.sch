v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_bitcell: multi-threshold decoupled 8T cell} 0 -440 0 0 0.5 0.5 {}
T {Pull-ups are pfet_01v8 at L = 0.35 um, because a narrow short one leaks 3.7 nA at ff and this one 1.4 pA} 0 -400 0 0 0.25 0.25 {}
T {Latch and write pair at 0.15 um, where the nfet_01v8 threshold is highest} 0 -380 0 0 0.25 0.25 {}
T {Read buffer nfet_01v8_lvt at 0.42 um, its smallest modelled width, 70 uA stack current at ss} 0 -360 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=WWL}
C {devices/iopin.sym} 0 -280 0 0 {name=p2 lab=RWL}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=WBL}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=RBL}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} 0 -180 0 0 {name=p7 lab=QB}
C {devices/iopin.sym} 0 -160 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} 0 -140 0 0 {name=p9 lab=VSS}
T {latch, Q side} 260 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M1 W=0.42 L=0.35 nf=1 mult=1 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l2 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 pd=0.71 as=0.1008 ps=0.9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l5 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 280 -80 0 0 {name=l6 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {latch, QB side} 460 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=M3 W=0.42 L=0.35 nf=1 mult=1 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l10 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l11 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad=0.0609 pd=0.71 as=0.1008 ps=0.9 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l13 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l14 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {write access} 660 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad=0.1113 pd=1.37 as=0.0609 ps=0.71 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l17 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l18 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l19 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -80 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad=0.1113 pd=1.37 as=0.0609 ps=0.71 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l21 sig_type=std_logic lab=WBLB}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l22 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l23 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {read buffer, a stored 1 pulls RBL low} 860 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l25 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l27 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -80 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l29 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l30 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l32 sig_type=std_logic lab=VSS}
