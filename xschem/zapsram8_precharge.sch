v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_precharge: read bitline precharge and park} 60 -320 0 0 0.5 0.5 {}
T {Precharge, hvt 1.5/0.15. Takes RBL from VSS to 90% of VDD
in 0.5 ns at ss, on 16 cells, 8 fF and the sense input.
It is hvt because it is off in standby, when it leaks
32 pA at ff with RBL parked.} 460 -130 0 0 0.25 0.25 {}
T {Park, 0.42/0.15. Takes RBL from VDD to 10%
in 0.33 ns at ss.} 460 80 0 0 0.25 0.25 {}
N 100 -220 320 -220 {lab=VDD}
N 320 -220 320 -130 {lab=VDD}
N 320 -130 320 -100 {lab=VDD}
N 100 -100 280 -100 {lab=PRE_N}
N 320 -70 320 0 {lab=RBL}
N 320 0 320 70 {lab=RBL}
N 320 0 600 0 {lab=RBL}
N 100 100 280 100 {lab=PARK}
N 320 100 320 130 {lab=VSS}
N 320 130 320 220 {lab=VSS}
N 100 220 320 220 {lab=VSS}
C {devices/ipin.sym} 100 -100 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} 100 100 0 0 {name=p2 lab=PARK}
C {devices/iopin.sym} 600 0 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} 100 -220 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 100 220 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -100 0 0 {name=M1
W=1.5
L=0.15
nf=1
mult=1
ad=0.3975
pd=3.53
as=0.3975
ps=3.53
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad=0.1113
pd=1.37
as=0.1113
ps=1.37
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
