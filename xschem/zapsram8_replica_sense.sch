v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_replica_sense: replica column's detector and delay} 60 -680 0 0 0.5 0.5 {}
T {detector on the replica bitline} 300 -590 0 0 0.3 0.3 {}
T {Drawn like the sense stage's skewed inverter. Its header is gated by RBL_R, not held on,
because the lvt pull-up would leak 370 nA at ff while the replica bitline is precharged.} 300 -560 0 0 0.25 0.25 {}
T {Header, hvt 0.84/0.15, off while RBL_R is
precharged. It lowers the trip point to 0.36
to 0.51 of VDD. With its gate the input is
0.67 um2 against a sense stage's 0.55, so no
dummy gate is needed.} 550 -455 0 0 0.2 0.2 {}
T {Pull-up lvt 0.42/0.35, as the sense stage's M1} 550 -300 0 0 0.2 0.2 {}
T {Pull-down 0.8/0.5, as the sense stage's M2} 550 -195 0 0 0.2 0.2 {}
T {delay, the sense path's own devices} 1300 -590 0 0 0.3 0.3 {}
T {The master's clocked inverter with its clocks tied on, then the Q buffer's devices,
which drive DETECT back to core_ctrl beside SAE_I.} 1300 -560 0 0 0.25 0.25 {}
T {Minimum, as the master's
M7 to M10} 1550 -395 0 0 0.2 0.2 {}
T {Hvt 2/0.15 over 0.84/0.15,
as the Q buffer} 1990 -355 0 0 0.2 0.2 {}
N 60 -240 300 -240 {lab=RBL_R}
N 380 -400 300 -400 {lab=RBL_R}
N 300 -400 300 -290 {lab=RBL_R}
N 380 -290 300 -290 {lab=RBL_R}
N 300 -290 300 -240 {lab=RBL_R}
N 300 -240 300 -180 {lab=RBL_R}
N 300 -180 380 -180 {lab=RBL_R}
N 420 -460 420 -430 {lab=VDD}
N 420 -430 420 -400 {lab=VDD}
N 420 -370 420 -345 {lab=HEAD}
N 420 -345 420 -320 {lab=HEAD}
N 420 -290 530 -290 {lab=VDD}
N 530 -290 530 -460 {lab=VDD}
N 420 -260 420 -240 {lab=SO}
N 420 -240 420 -210 {lab=SO}
N 420 -180 420 -150 {lab=VSS}
N 420 -150 420 -20 {lab=VSS}
N 420 -240 1300 -240 {lab=SO}
N 1380 -380 1300 -380 {lab=SO}
N 1300 -380 1300 -240 {lab=SO}
N 1300 -240 1300 -100 {lab=SO}
N 1300 -100 1380 -100 {lab=SO}
N 1420 -460 1420 -410 {lab=VDD}
N 1420 -410 1420 -380 {lab=VDD}
N 1420 -350 1420 -330 {}
N 1420 -300 1530 -300 {lab=VDD}
N 1530 -300 1530 -460 {lab=VDD}
N 1420 -270 1420 -240 {lab=DELAY_B}
N 1420 -240 1420 -210 {lab=DELAY_B}
N 1420 -180 1530 -180 {lab=VSS}
N 1530 -180 1530 -20 {lab=VSS}
N 1420 -150 1420 -130 {}
N 1420 -100 1420 -70 {lab=VSS}
N 1420 -70 1420 -20 {lab=VSS}
N 1420 -240 1760 -240 {lab=DELAY_B}
N 1820 -340 1760 -340 {lab=DELAY_B}
N 1760 -340 1760 -240 {lab=DELAY_B}
N 1760 -240 1760 -140 {lab=DELAY_B}
N 1760 -140 1820 -140 {lab=DELAY_B}
N 1860 -460 1860 -370 {lab=VDD}
N 1860 -370 1860 -340 {lab=VDD}
N 1860 -310 1860 -240 {lab=DETECT}
N 1860 -240 1860 -170 {lab=DETECT}
N 1860 -140 1860 -110 {lab=VSS}
N 1860 -110 1860 -20 {lab=VSS}
N 60 -460 1860 -460 {lab=VDD}
N 60 -20 1860 -20 {lab=VSS}
N 1860 -240 2060 -240 {lab=DETECT}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=RBL_R}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -290 0 0 {name=M2
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M3
W=0.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 420 -345 0 0 {name=l1 sig_type=std_logic lab=HEAD}
C {devices/lab_wire.sym} 1100 -240 0 0 {name=l2 sig_type=std_logic lab=SO}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -380 0 0 {name=M4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -300 0 0 {name=M5
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 -340 0 0 {name=M8
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -140 0 0 {name=M9
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 1520 -240 0 0 {name=l5 sig_type=std_logic lab=DELAY_B}
C {devices/opin.sym} 2060 -240 0 0 {name=p2 lab=DETECT}
C {devices/iopin.sym} 60 -460 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 60 -20 0 1 {name=p4 lab=VSS}
