v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_row: one row's final gate and wordline drivers} 0 -300 0 0 0.5 0.5 {}
T {SEL is high only while both active-low predecoded lines are low} 0 -260 0 0 0.25 0.25 {}
T {The gates and drivers are the wl_driver block, so the slice and the core share their sizes} 0 -240 0 0 0.25 0.25 {}
T {In standby fifteen NOR pull-up stacks and every driver pull-up are off, so every pfet is hvt} 0 -220 0 0 0.25 0.25 {}
T {final NOR2} 240 -130 0 0 0.3 0.3 {}
T {1.68 hvt in series: behind 22 fF of spine on each input,
SEL still settles as fast as the decoder's at ss} 330 -12 0 0 0.2 0.2 {layer=8}
T {PH_N next to VDD, as drawn and as in the decoder} 330 88 0 0 0.2 0.2 {layer=8}
T {0.55: one alone pulls SEL low
within the decoder's settling time} 330 262 0 0 0.2 0.2 {layer=8}
T {0.55, as its pair} 570 262 0 0 0.2 0.2 {layer=8}
T {read and write wordline gates and drivers} 720 90 0 0 0.3 0.3 {}
N 200 -70 320 -70 {lab=VDD}
N 320 -70 320 -30 {lab=VDD}
N 320 30 320 70 {lab=stack}
N 320 130 320 170 {lab=SEL}
N 320 170 320 210 {lab=SEL}
N 320 170 560 170 {lab=SEL}
N 560 170 560 210 {lab=SEL}
N 560 170 720 170 {lab=SEL}
N 320 270 320 310 {lab=VSS}
N 560 270 560 310 {lab=VSS}
N 200 310 320 310 {lab=VSS}
N 320 310 560 310 {lab=VSS}
N 40 0 280 0 {lab=PH_N}
N 40 140 240 140 {lab=PL_N}
N 240 100 240 140 {lab=PL_N}
N 240 140 240 240 {lab=PL_N}
N 240 100 280 100 {lab=PL_N}
N 240 240 280 240 {lab=PL_N}
N 600 190 720 190 {lab=RWL_EN}
N 600 210 600 250 {lab=WWL_EN}
N 600 210 720 210 {lab=WWL_EN}
N 880 170 1000 170 {lab=RWL}
N 880 190 940 190 {lab=WWL}
N 940 190 940 230 {lab=WWL}
N 940 230 1000 230 {lab=WWL}
N 680 270 720 270 {lab=VDD}
N 680 290 720 290 {lab=VSS}
C {devices/ipin.sym} 40 140 0 0 {name=p1 lab=PL_N}
C {devices/ipin.sym} 40 0 0 0 {name=p2 lab=PH_N}
C {devices/ipin.sym} 600 190 0 0 {name=p3 lab=RWL_EN}
C {devices/ipin.sym} 600 250 0 0 {name=p4 lab=WWL_EN}
C {devices/opin.sym} 1000 170 0 0 {name=p5 lab=RWL}
C {devices/opin.sym} 1000 230 0 0 {name=p6 lab=WWL}
C {devices/iopin.sym} 200 -70 0 1 {name=p7 lab=VDD}
C {devices/iopin.sym} 200 310 0 1 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=M1 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 100 0 0 {name=M2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M3 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 240 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 540 240 0 0 {name=M4 W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 240 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 240 0 0 {name=l5 sig_type=std_logic lab=PH_N}
C {devices/lab_wire.sym} 320 50 0 0 {name=l6 sig_type=std_logic lab=stack}
C {devices/lab_wire.sym} 440 170 0 0 {name=l9 sig_type=std_logic lab=SEL}
C {zapsram8_wl_driver.sym} 800 230 0 0 {name=x1}
C {devices/lab_pin.sym} 680 270 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 290 0 0 {name=l8 sig_type=std_logic lab=VSS}
