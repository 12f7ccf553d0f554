v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_sense: skewed inverter and falling-edge output register} 60 -680 0 0 0.5 0.5 {}
T {skewed inverter with idle header} 300 -590 0 0 0.3 0.3 {}
T {The header is off while SAE is low, so RBL at VDD costs picoamperes at ff
instead of 370 nA through the lvt pull-up.} 300 -560 0 0 0.25 0.25 {}
T {master latch, transparent while SAE is high} 1300 -590 0 0 0.3 0.3 {}
T {Master and slave are clocked inverters on SAE and SAE_B. At the rise of
SAE SO is still low, so the opening master cannot reach the closing slave.} 1300 -560 0 0 0.25 0.25 {}
T {slave latch, transparent while SAE is low, and Q buffer} 300 70 0 0 0.3 0.3 {}
T {Every other pull-up is hvt, and the block leaks 0.21 nA at ff in standby.} 300 100 0 0 0.25 0.25 {}
T {sense enable inverter} 300 700 0 0 0.3 0.3 {}
T {Header, hvt 0.84/0.15. On only while SAE is high.
It moves the trip point by 0.009 of VDD at most,
and the trip point stays 0.47 to 0.56 of VDD.} 550 -425 0 0 0.2 0.2 {}
T {Pull-up, lvt 0.42/0.35 against M2, for a trip point
of 0.47 to 0.56 of VDD over the five corners. With
hvt or standard pull-ups it left the window at sf or fs.} 550 -310 0 0 0.2 0.2 {}
T {Pull-down 0.8/0.5, long like M1 for the trip
point. SO is left floating while SAE is low and RBL
is parked, because the master is closed then
and the precharge before every read pulls it low.} 550 -195 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1550 -395 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1550 -315 0 0 0.2 0.2 {}
T {Minimum} 1550 -195 0 0 0.2 0.2 {}
T {Minimum} 1550 -115 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1990 -355 0 0 0.2 0.2 {}
T {Minimum} 1990 -155 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 2440 -395 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 2440 -315 0 0 0.2 0.2 {}
T {Minimum} 2440 -195 0 0 0.2 0.2 {}
T {Minimum} 2440 -115 0 0 0.2 0.2 {}
T {Hvt 1.26/0.15. Starts Q falling at
the fall of SAE, with M18} 550 225 0 0 0.2 0.2 {}
T {Hvt 1.26/0.15, as M17} 550 305 0 0 0.2 0.2 {}
T {0.84/0.15. Q rising waits for SAE_B,
so this pair and M27 set clock to Q} 550 425 0 0 0.2 0.2 {}
T {0.84/0.15, as M19} 550 505 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 990 265 0 0 0.2 0.2 {}
T {Minimum} 990 465 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1440 225 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1440 305 0 0 0.2 0.2 {}
T {Minimum} 1440 425 0 0 0.2 0.2 {}
T {Minimum} 1440 505 0 0 0.2 0.2 {}
T {Hvt 2/0.15, for the slice's clock to
Q of 0.8 ns at ss on the drawn Q
wire and the pin's 10 fF} 1870 265 0 0 0.2 0.2 {}
T {Minimum, for read energy. Q's fall
stays inside the slice's 0.8 ns at ss} 1870 465 0 0 0.2 0.2 {}
T {Hvt 0.84/0.15, for read energy.
The header, the slave and the
feedback clocks load SAE_B.} 550 835 0 0 0.2 0.2 {}
T {Minimum. The fall of SAE_B is not
on the clock to Q path.} 550 1045 0 0 0.2 0.2 {}
N 60 -460 420 -460 {lab=VDD}
N 420 -460 530 -460 {lab=VDD}
N 530 -460 1420 -460 {lab=VDD}
N 1420 -460 1530 -460 {lab=VDD}
N 1530 -460 1860 -460 {lab=VDD}
N 1860 -460 2280 -460 {lab=VDD}
N 2280 -460 2390 -460 {lab=VDD}
N 60 -20 420 -20 {lab=VSS}
N 420 -20 920 -20 {lab=VSS}
N 920 -20 1420 -20 {lab=VSS}
N 1420 -20 1530 -20 {lab=VSS}
N 1530 -20 1860 -20 {lab=VSS}
N 1860 -20 2280 -20 {lab=VSS}
N 2280 -20 2390 -20 {lab=VSS}
N 60 -240 300 -240 {lab=RBL}
N 380 -290 300 -290 {lab=RBL}
N 300 -290 300 -240 {lab=RBL}
N 300 -240 300 -180 {lab=RBL}
N 300 -180 380 -180 {lab=RBL}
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
N 420 -240 920 -240 {lab=SO}
N 920 -240 1100 -240 {lab=SO}
N 1100 -240 1300 -240 {lab=SO}
N 1380 -380 1300 -380 {lab=SO}
N 1300 -380 1300 -240 {lab=SO}
N 1300 -240 1300 -100 {lab=SO}
N 1300 -100 1380 -100 {lab=SO}
N 1420 -460 1420 -410 {lab=VDD}
N 1420 -410 1420 -380 {lab=VDD}
N 1420 -350 1420 -330 {lab=#net1}
N 1420 -300 1530 -300 {lab=VDD}
N 1530 -300 1530 -460 {lab=VDD}
N 1420 -270 1420 -240 {lab=MASTER_B}
N 1420 -240 1420 -210 {lab=MASTER_B}
N 1420 -180 1530 -180 {lab=VSS}
N 1530 -180 1530 -20 {lab=VSS}
N 1420 -150 1420 -130 {lab=#net2}
N 1420 -100 1420 -70 {lab=VSS}
N 1420 -70 1420 -20 {lab=VSS}
N 1420 -240 1600 -240 {lab=MASTER_B}
N 1600 -240 1680 -240 {lab=MASTER_B}
N 1680 -240 1760 -240 {lab=MASTER_B}
N 1820 -340 1760 -340 {lab=MASTER_B}
N 1760 -340 1760 -240 {lab=MASTER_B}
N 1760 -240 1760 -140 {lab=MASTER_B}
N 1760 -140 1820 -140 {lab=MASTER_B}
N 1860 -460 1860 -370 {lab=VDD}
N 1860 -370 1860 -340 {lab=VDD}
N 1860 -310 1860 -240 {lab=MASTER}
N 1860 -240 1860 -170 {lab=MASTER}
N 1860 -140 1860 -110 {lab=VSS}
N 1860 -110 1860 -20 {lab=VSS}
N 1860 -240 2060 -240 {lab=MASTER}
N 2060 -240 2160 -240 {lab=MASTER}
N 2240 -380 2160 -380 {lab=MASTER}
N 2160 -380 2160 -240 {lab=MASTER}
N 2160 -240 2160 -100 {lab=MASTER}
N 2160 -100 2240 -100 {lab=MASTER}
N 2280 -460 2280 -410 {lab=VDD}
N 2280 -410 2280 -380 {lab=VDD}
N 2280 -350 2280 -330 {lab=#net3}
N 2280 -300 2390 -300 {lab=VDD}
N 2390 -300 2390 -460 {lab=VDD}
N 2280 -270 2280 -240 {lab=MASTER_B}
N 2280 -240 2280 -210 {lab=MASTER_B}
N 2280 -180 2390 -180 {lab=VSS}
N 2390 -180 2390 -20 {lab=VSS}
N 2280 -150 2280 -130 {lab=#net4}
N 2280 -100 2280 -70 {lab=VSS}
N 2280 -70 2280 -20 {lab=VSS}
N 2280 -240 2420 -240 {lab=MASTER_B}
N 2420 -240 2420 40 {lab=MASTER_B}
N 2420 40 1600 40 {lab=MASTER_B}
N 1600 40 1600 -240 {lab=MASTER_B}
N 200 160 420 160 {lab=VDD}
N 420 160 530 160 {lab=VDD}
N 530 160 860 160 {lab=VDD}
N 860 160 1280 160 {lab=VDD}
N 1280 160 1390 160 {lab=VDD}
N 1390 160 1740 160 {lab=VDD}
N 200 600 420 600 {lab=VSS}
N 420 600 530 600 {lab=VSS}
N 530 600 860 600 {lab=VSS}
N 860 600 1280 600 {lab=VSS}
N 1280 600 1390 600 {lab=VSS}
N 1560 600 1740 600 {lab=VSS}
N 200 380 300 380 {lab=MASTER}
N 380 240 300 240 {lab=MASTER}
N 300 240 300 380 {lab=MASTER}
N 300 380 300 520 {lab=MASTER}
N 300 520 380 520 {lab=MASTER}
N 420 160 420 210 {lab=VDD}
N 420 210 420 240 {lab=VDD}
N 420 270 420 290 {lab=#net5}
N 420 320 530 320 {lab=VDD}
N 530 320 530 160 {lab=VDD}
N 420 350 420 380 {lab=SLAVE_B}
N 420 380 420 410 {lab=SLAVE_B}
N 420 440 530 440 {lab=VSS}
N 530 440 530 600 {lab=VSS}
N 420 470 420 490 {lab=#net6}
N 420 520 420 550 {lab=VSS}
N 420 550 420 600 {lab=VSS}
N 420 380 640 380 {lab=SLAVE_B}
N 640 380 700 380 {lab=SLAVE_B}
N 700 380 760 380 {lab=SLAVE_B}
N 820 280 760 280 {lab=SLAVE_B}
N 760 280 760 380 {lab=SLAVE_B}
N 760 380 760 480 {lab=SLAVE_B}
N 760 480 820 480 {lab=SLAVE_B}
N 860 160 860 250 {lab=VDD}
N 860 250 860 280 {lab=VDD}
N 860 310 860 380 {lab=SLAVE}
N 860 380 860 450 {lab=SLAVE}
N 860 480 860 510 {lab=VSS}
N 860 510 860 600 {lab=VSS}
N 860 380 1060 380 {lab=SLAVE}
N 1060 380 1160 380 {lab=SLAVE}
N 1240 240 1160 240 {lab=SLAVE}
N 1160 240 1160 380 {lab=SLAVE}
N 1160 380 1160 520 {lab=SLAVE}
N 1160 520 1240 520 {lab=SLAVE}
N 1280 160 1280 210 {lab=VDD}
N 1280 210 1280 240 {lab=VDD}
N 1280 270 1280 290 {lab=#net7}
N 1280 320 1390 320 {lab=VDD}
N 1390 320 1390 160 {lab=VDD}
N 1280 350 1280 380 {lab=SLAVE_B}
N 1280 380 1280 410 {lab=SLAVE_B}
N 1280 440 1390 440 {lab=VSS}
N 1390 440 1390 600 {lab=VSS}
N 1280 470 1280 490 {lab=#net8}
N 1280 520 1280 550 {lab=VSS}
N 1280 550 1280 600 {lab=VSS}
N 1280 380 1420 380 {lab=SLAVE_B}
N 1420 380 1420 660 {lab=SLAVE_B}
N 1420 660 700 660 {lab=SLAVE_B}
N 700 660 700 380 {lab=SLAVE_B}
N 1420 380 1640 380 {lab=SLAVE_B}
N 1700 280 1640 280 {lab=SLAVE_B}
N 1640 280 1640 380 {lab=SLAVE_B}
N 1640 380 1640 480 {lab=SLAVE_B}
N 1640 480 1700 480 {lab=SLAVE_B}
N 1740 160 1740 250 {lab=VDD}
N 1740 250 1740 280 {lab=VDD}
N 1740 310 1740 380 {lab=Q}
N 1740 380 1740 450 {lab=Q}
N 1740 380 2060 380 {lab=Q}
N 1740 480 1740 510 {lab=VSS}
N 1740 510 1740 600 {lab=VSS}
N 200 760 420 760 {lab=VDD}
N 200 1160 420 1160 {lab=VSS}
N 60 960 300 960 {lab=SAE}
N 380 860 300 860 {lab=SAE}
N 300 860 300 960 {lab=SAE}
N 300 960 300 1060 {lab=SAE}
N 300 1060 380 1060 {lab=SAE}
N 420 760 420 830 {lab=VDD}
N 420 830 420 860 {lab=VDD}
N 420 890 420 960 {lab=SAE_B}
N 420 960 420 1030 {lab=SAE_B}
N 420 1060 420 1090 {lab=VSS}
N 420 1090 420 1160 {lab=VSS}
N 420 960 600 960 {lab=SAE_B}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=RBL}
C {devices/ipin.sym} 60 960 0 0 {name=p2 lab=SAE}
C {devices/opin.sym} 2060 380 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 60 -460 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -20 0 1 {name=p5 lab=VSS}
C {devices/lab_wire.sym} 420 -345 0 0 {name=l1 sig_type=std_logic lab=HEAD}
C {devices/lab_wire.sym} 1100 -240 0 0 {name=l2 sig_type=std_logic lab=SO}
C {devices/lab_wire.sym} 1680 -240 0 0 {name=l3 sig_type=std_logic lab=MASTER_B}
C {devices/lab_wire.sym} 2060 -240 0 0 {name=l4 sig_type=std_logic lab=MASTER}
C {devices/lab_wire.sym} 640 380 0 0 {name=l5 sig_type=std_logic lab=SLAVE_B}
C {devices/lab_wire.sym} 1060 380 0 0 {name=l6 sig_type=std_logic lab=SLAVE}
C {devices/lab_wire.sym} 600 960 0 0 {name=l7 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l8 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l10 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l11 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l12 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 2240 -180 0 0 {name=l13 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 200 160 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 600 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 380 0 0 {name=l16 sig_type=std_logic lab=MASTER}
C {devices/lab_pin.sym} 380 320 0 0 {name=l17 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 380 440 0 0 {name=l18 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1240 320 0 0 {name=l19 sig_type=std_logic lab=SAE_B}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l20 sig_type=std_logic lab=SAE}
C {devices/lab_pin.sym} 1560 600 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 760 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 1160 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -290 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 860 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 400 1060 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -380 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -300 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -180 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 -340 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1840 -140 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2260 -380 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2260 -300 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 2260 -180 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 2260 -100 0 0 {name=M16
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 240 0 0 {name=M17
W=1.26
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 320 0 0 {name=M18
W=1.26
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
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M20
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 280 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 840 480 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 240 0 0 {name=M23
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 320 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=M25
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 520 0 0 {name=M26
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 280 0 0 {name=M27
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
C {sky130_fd_pr/nfet_01v8.sym} 1720 480 0 0 {name=M28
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -400 0 0 {name=M29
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
