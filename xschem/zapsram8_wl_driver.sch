v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_wl_driver: read and write wordline gates} 0 -440 0 0 0.5 0.5 {}
T {The enable is the late input and drives the nfet next to the NAND output} 0 -400 0 0 0.25 0.25 {}
T {SEL sees 1 um of nfet and 1 um of pfet on each NAND, to keep the decoder's load small} 0 -380 0 0 0.25 0.25 {}
T {Driver pull-ups (pfet_01v8_hvt 4 and 6 um) set the 0.5 ns rise at ss on 16 cells} 0 -360 0 0 0.25 0.25 {}
T {Pull-downs of 1.5 and 2.5 um take the wordlines below 10% of VDD within 0.5 ns at ss, which idle waits for} 0 -340 0 0 0.25 0.25 {}
T {read wordline} 240 -150 0 0 0.3 0.3 {}
T {1 hvt, as the SEL pfet} 390 28 0 0 0.2 0.2 {layer=8}
T {1 hvt: small load on SEL} 650 28 0 0 0.2 0.2 {layer=8}
T {1: late enable, next to the output} 650 158 0 0 0.2 0.2 {layer=8}
T {1: small load on SEL} 650 258 0 0 0.2 0.2 {layer=8}
T {4 hvt, off in standby: 0.5 ns rise at ss on 16 cells} 1050 28 0 0 0.2 0.2 {layer=8}
T {1.5: RWL below 10% in 0.5 ns at ss} 1050 158 0 0 0.2 0.2 {layer=8}
T {write wordline} 240 450 0 0 0.3 0.3 {}
T {1 hvt, as the SEL pfet} 390 628 0 0 0.2 0.2 {layer=8}
T {1 hvt: small load on SEL} 650 628 0 0 0.2 0.2 {layer=8}
T {1: late enable, next to the output} 650 758 0 0 0.2 0.2 {layer=8}
T {1: small load on SEL} 650 858 0 0 0.2 0.2 {layer=8}
T {6 hvt, off in standby: 0.5 ns rise at ss on 16 cells} 1050 628 0 0 0.2 0.2 {layer=8}
T {2.5: WWL below 10% in 0.5 ns at ss} 1050 758 0 0 0.2 0.2 {layer=8}
N 240 0 280 0 {}
N 280 0 340 0 {}
N 280 0 280 130 {}
N 280 130 600 130 {}
N 240 230 570 230 {}
N 570 230 600 230 {}
N 570 0 570 230 {}
N 570 0 600 0 {}
N 380 30 380 60 {}
N 380 60 640 60 {}
N 640 30 640 60 {}
N 640 60 640 100 {}
N 640 60 900 60 {}
N 640 160 640 180 {}
N 640 180 640 200 {}
N 380 -70 380 -30 {}
N 640 -70 640 -30 {}
N 640 260 640 300 {}
N 900 60 960 60 {}
N 960 0 960 60 {}
N 960 0 1000 0 {}
N 960 60 960 130 {}
N 960 130 1000 130 {}
N 1040 30 1040 60 {}
N 1040 60 1040 100 {}
N 1040 60 1280 60 {}
N 1040 -70 1040 -30 {}
N 1040 160 1040 300 {}
N 320 -70 1100 -70 {}
N 320 300 1100 300 {}
N 40 0 240 0 {}
N 240 600 280 600 {}
N 280 600 340 600 {}
N 280 600 280 730 {}
N 280 730 600 730 {}
N 240 830 570 830 {}
N 570 830 600 830 {}
N 570 600 570 830 {}
N 570 600 600 600 {}
N 380 630 380 660 {}
N 380 660 640 660 {}
N 640 630 640 660 {}
N 640 660 640 700 {}
N 640 660 900 660 {}
N 640 760 640 780 {}
N 640 780 640 800 {}
N 380 530 380 570 {}
N 640 530 640 570 {}
N 640 860 640 900 {}
N 900 660 960 660 {}
N 960 600 960 660 {}
N 960 600 1000 600 {}
N 960 660 960 730 {}
N 960 730 1000 730 {}
N 1040 630 1040 660 {}
N 1040 660 1040 700 {}
N 1040 660 1280 660 {}
N 1040 530 1040 570 {}
N 1040 760 1040 900 {}
N 320 530 1100 530 {}
N 320 900 1100 900 {}
N 40 600 240 600 {}
N 40 230 240 230 {}
N 140 230 140 830 {}
N 140 830 240 830 {}
C {devices/ipin.sym} 40 230 0 0 {name=p1 lab=SEL}
C {devices/ipin.sym} 40 0 0 0 {name=p2 lab=RWL_EN}
C {devices/ipin.sym} 40 600 0 0 {name=p3 lab=WWL_EN}
C {devices/opin.sym} 1280 60 0 0 {name=p4 lab=RWL}
C {devices/opin.sym} 1280 660 0 0 {name=p5 lab=WWL}
C {devices/iopin.sym} 320 -70 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} 320 300 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 640 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 130 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 130 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 230 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 230 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 640 180 0 0 {name=l5 sig_type=std_logic lab=stack_1}
C {devices/lab_wire.sym} 900 60 0 0 {name=l6 sig_type=std_logic lab=RWL_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 0 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 130 0 0 {name=M6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 130 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 600 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 600 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 640 600 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 730 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 730 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 830 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 830 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 640 780 0 0 {name=l13 sig_type=std_logic lab=stack_2}
C {devices/lab_wire.sym} 900 660 0 0 {name=l14 sig_type=std_logic lab=WWL_N}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1020 600 0 0 {name=M11 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 600 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1020 730 0 0 {name=M12 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 730 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 530 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 900 0 0 {name=l18 sig_type=std_logic lab=VSS}
