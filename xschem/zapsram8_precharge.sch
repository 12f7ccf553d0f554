v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_precharge: read bitline precharge and park} 0 -560 0 0 0.5 0.5 {}
T {Written by scripts/gen_column_schematics.py; edit the script or its sizes, not this file} 0 -540 0 0 0.25 0.25 {}
T {Precharge pfet_01v8_hvt 1.5/0.15 takes RBL from VSS to 90% of VDD in 0.5 ns at ss, on 16 cells, 8 fF and the sense input} 0 -520 0 0 0.25 0.25 {}
T {It is hvt because it is off in standby, when it leaks 32 pA at ff with RBL parked} 0 -500 0 0 0.25 0.25 {}
T {Park nfet_01v8 0.42/0.15 takes RBL from VDD to 10% in 0.33 ns at ss} 0 -480 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} 0 -280 0 0 {name=p2 lab=PARK}
C {devices/iopin.sym} 0 -260 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} 0 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 0 -220 0 0 {name=p5 lab=VSS}
T {precharge and park} 220 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 260 -300 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l2 sig_type=std_logic lab=PRE_N}
C {devices/lab_pin.sym} 280 -270 0 1 {name=l3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 1 {name=l5 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l6 sig_type=std_logic lab=PARK}
C {devices/lab_pin.sym} 540 -270 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
