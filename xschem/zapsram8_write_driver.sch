v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_write_driver: data latch and differential write bitline driver} 60 -680 0 0 0.5 0.5 {}
T {data latch, transparent while WDE is low} 300 -590 0 0 0.3 0.3 {}
T {The latch is closed while WDE is high, so D may move after the hold time
without reaching the bitlines.} 300 -560 0 0 0.25 0.25 {}
T {write enable inverter} 300 80 0 0 0.3 0.3 {}
T {WBL gate and driver} 840 70 0 0 0.3 0.3 {}
T {The NAND gates hold both bitlines at VSS while WDE is low.} 840 100 0 0 0.25 0.25 {}
T {WBLB gate and driver} 840 610 0 0 0.3 0.3 {}
T {Minimum, hvt for standby} 550 225 0 0 0.2 0.2 {}
T {Minimum} 550 425 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 550 -395 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 550 -315 0 0 0.2 0.2 {}
T {Minimum} 550 -195 0 0 0.2 0.2 {}
T {Minimum} 550 -115 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 990 -355 0 0 0.2 0.2 {}
T {Minimum} 990 -155 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1440 -395 0 0 0.2 0.2 {}
T {Minimum, hvt for standby} 1440 -315 0 0 0.2 0.2 {}
T {Minimum} 1440 -195 0 0 0.2 0.2 {}
T {Minimum} 1440 -115 0 0 0.2 0.2 {}
T {Hvt 1.26/0.15. With the 3 um driver it
brings WBL to 90% of VDD 0.39 ns after
WDE at ss.} 780 335 0 0 0.2 0.2 {}
T {Hvt 1.26/0.15, as M13} 1250 225 0 0 0.2 0.2 {}
T {1.26/0.15, as M13} 1250 345 0 0 0.2 0.2 {}
T {1.26/0.15, as M13} 1250 425 0 0 0.2 0.2 {}
T {Driver, hvt 3/0.15. Brings WBL to 90% of VDD
0.4 ns after WDE at ss.} 1630 215 0 0 0.2 0.2 {}
T {Driver, 1/0.15. Holds the 0 side within 1 mV of VSS
while a cell flips through its access device.} 1630 415 0 0 0.2 0.2 {}
T {Hvt 1.26/0.15, as M13} 780 860 0 0 0.2 0.2 {}
T {Hvt 1.26/0.15, as M13} 1250 745 0 0 0.2 0.2 {}
T {1.26/0.15, as M13} 1250 865 0 0 0.2 0.2 {}
T {1.26/0.15, as M13} 1250 945 0 0 0.2 0.2 {}
T {Driver, hvt 3/0.15, as M17} 1630 745 0 0 0.2 0.2 {}
T {Driver, 1/0.15, as M18} 1630 945 0 0 0.2 0.2 {}
N 60 -460 420 -460 {lab=VDD}
N 420 -460 530 -460 {lab=VDD}
N 530 -460 860 -460 {lab=VDD}
N 860 -460 1280 -460 {lab=VDD}
N 1280 -460 1390 -460 {lab=VDD}
N 60 -20 420 -20 {lab=VSS}
N 420 -20 530 -20 {lab=VSS}
N 530 -20 860 -20 {lab=VSS}
N 860 -20 1280 -20 {lab=VSS}
N 1280 -20 1390 -20 {lab=VSS}
N 60 -240 300 -240 {lab=D}
N 380 -380 300 -380 {lab=D}
N 300 -380 300 -240 {lab=D}
N 300 -240 300 -100 {lab=D}
N 300 -100 380 -100 {lab=D}
N 420 -460 420 -410 {lab=VDD}
N 420 -410 420 -380 {lab=VDD}
N 420 -350 420 -330 {lab=#net1}
N 420 -300 530 -300 {lab=VDD}
N 530 -300 530 -460 {lab=VDD}
N 420 -270 420 -240 {lab=DATA_B}
N 420 -240 420 -210 {lab=DATA_B}
N 420 -180 530 -180 {lab=VSS}
N 530 -180 530 -20 {lab=VSS}
N 420 -150 420 -130 {lab=#net2}
N 420 -100 420 -70 {lab=VSS}
N 420 -70 420 -20 {lab=VSS}
N 420 -240 600 -240 {lab=DATA_B}
N 600 -240 680 -240 {lab=DATA_B}
N 680 -240 760 -240 {lab=DATA_B}
N 820 -340 760 -340 {lab=DATA_B}
N 760 -340 760 -240 {lab=DATA_B}
N 760 -240 760 -140 {lab=DATA_B}
N 760 -140 820 -140 {lab=DATA_B}
N 860 -460 860 -370 {lab=VDD}
N 860 -370 860 -340 {lab=VDD}
N 860 -310 860 -240 {lab=DATA}
N 860 -240 860 -170 {lab=DATA}
N 860 -140 860 -110 {lab=VSS}
N 860 -110 860 -20 {lab=VSS}
N 860 -240 1060 -240 {lab=DATA}
N 1060 -240 1160 -240 {lab=DATA}
N 1240 -380 1160 -380 {lab=DATA}
N 1160 -380 1160 -240 {lab=DATA}
N 1160 -240 1160 -100 {lab=DATA}
N 1160 -100 1240 -100 {lab=DATA}
N 1280 -460 1280 -410 {lab=VDD}
N 1280 -410 1280 -380 {lab=VDD}
N 1280 -350 1280 -330 {lab=#net3}
N 1280 -300 1390 -300 {lab=VDD}
N 1390 -300 1390 -460 {lab=VDD}
N 1280 -270 1280 -240 {lab=DATA_B}
N 1280 -240 1280 -210 {lab=DATA_B}
N 1280 -180 1390 -180 {lab=VSS}
N 1390 -180 1390 -20 {lab=VSS}
N 1280 -150 1280 -130 {lab=#net4}
N 1280 -100 1280 -70 {lab=VSS}
N 1280 -70 1280 -20 {lab=VSS}
N 1280 -240 1420 -240 {lab=DATA_B}
N 1420 -240 1420 40 {lab=DATA_B}
N 1420 40 600 40 {lab=DATA_B}
N 600 40 600 -240 {lab=DATA_B}
N 200 140 420 140 {lab=VDD}
N 420 140 860 140 {lab=VDD}
N 860 140 1120 140 {lab=VDD}
N 1120 140 1500 140 {lab=VDD}
N 200 540 420 540 {lab=VSS}
N 420 540 1120 540 {lab=VSS}
N 1120 540 1230 540 {lab=VSS}
N 1230 540 1500 540 {lab=VSS}
N 60 340 300 340 {lab=WDE}
N 380 240 300 240 {lab=WDE}
N 300 240 300 340 {lab=WDE}
N 300 340 300 440 {lab=WDE}
N 300 440 380 440 {lab=WDE}
N 420 140 420 210 {lab=VDD}
N 420 210 420 240 {lab=VDD}
N 420 270 420 340 {lab=WDE_B}
N 420 340 420 410 {lab=WDE_B}
N 420 340 520 340 {lab=WDE_B}
N 420 440 420 470 {lab=VSS}
N 420 470 420 540 {lab=VSS}
N 860 140 860 210 {lab=VDD}
N 860 210 860 240 {lab=VDD}
N 860 270 860 310 {lab=WBL_DRIVE_B}
N 860 310 1120 310 {lab=WBL_DRIVE_B}
N 1120 140 1120 210 {lab=VDD}
N 1120 210 1120 240 {lab=VDD}
N 1120 270 1120 310 {lab=WBL_DRIVE_B}
N 1120 310 1120 330 {lab=WBL_DRIVE_B}
N 1120 310 1300 310 {lab=WBL_DRIVE_B}
N 1300 310 1400 310 {lab=WBL_DRIVE_B}
N 1120 360 1230 360 {lab=VSS}
N 1230 360 1230 540 {lab=VSS}
N 1120 390 1120 410 {lab=#net6}
N 1120 440 1120 470 {lab=VSS}
N 1120 470 1120 540 {lab=VSS}
N 1460 240 1400 240 {lab=WBL_DRIVE_B}
N 1400 240 1400 310 {lab=WBL_DRIVE_B}
N 1400 310 1400 440 {lab=WBL_DRIVE_B}
N 1400 440 1460 440 {lab=WBL_DRIVE_B}
N 1500 140 1500 210 {lab=VDD}
N 1500 210 1500 240 {lab=VDD}
N 1500 270 1500 340 {lab=WBL}
N 1500 340 1500 410 {lab=WBL}
N 1500 340 1800 340 {lab=WBL}
N 1500 440 1500 470 {lab=VSS}
N 1500 470 1500 540 {lab=VSS}
N 700 660 860 660 {lab=VDD}
N 860 660 1120 660 {lab=VDD}
N 1120 660 1500 660 {lab=VDD}
N 700 1060 1120 1060 {lab=VSS}
N 1120 1060 1230 1060 {lab=VSS}
N 1230 1060 1500 1060 {lab=VSS}
N 860 660 860 730 {lab=VDD}
N 860 730 860 760 {lab=VDD}
N 860 790 860 830 {lab=WBLB_DRIVE_B}
N 860 830 1120 830 {lab=WBLB_DRIVE_B}
N 1120 660 1120 730 {lab=VDD}
N 1120 730 1120 760 {lab=VDD}
N 1120 790 1120 830 {lab=WBLB_DRIVE_B}
N 1120 830 1120 850 {lab=WBLB_DRIVE_B}
N 1120 830 1300 830 {lab=WBLB_DRIVE_B}
N 1300 830 1400 830 {lab=WBLB_DRIVE_B}
N 1120 880 1230 880 {lab=VSS}
N 1230 880 1230 1060 {lab=VSS}
N 1120 910 1120 930 {lab=#net8}
N 1120 960 1120 990 {lab=VSS}
N 1120 990 1120 1060 {lab=VSS}
N 1460 760 1400 760 {lab=WBLB_DRIVE_B}
N 1400 760 1400 830 {lab=WBLB_DRIVE_B}
N 1400 830 1400 960 {lab=WBLB_DRIVE_B}
N 1400 960 1460 960 {lab=WBLB_DRIVE_B}
N 1500 660 1500 730 {lab=VDD}
N 1500 730 1500 760 {lab=VDD}
N 1500 790 1500 860 {lab=WBLB}
N 1500 860 1500 930 {lab=WBLB}
N 1500 860 1800 860 {lab=WBLB}
N 1500 960 1500 990 {lab=VSS}
N 1500 990 1500 1060 {lab=VSS}
C {devices/ipin.sym} 60 -240 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 60 340 0 0 {name=p2 lab=WDE}
C {devices/opin.sym} 1800 340 0 0 {name=p3 lab=WBL}
C {devices/opin.sym} 1800 860 0 0 {name=p4 lab=WBLB}
C {devices/iopin.sym} 60 -460 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 60 -20 0 1 {name=p6 lab=VSS}
C {devices/lab_wire.sym} 680 -240 0 0 {name=l1 sig_type=std_logic lab=DATA_B}
C {devices/lab_wire.sym} 1060 -240 0 0 {name=l2 sig_type=std_logic lab=DATA}
C {devices/lab_wire.sym} 1300 310 0 0 {name=l20 sig_type=std_logic lab=WBL_DRIVE_B}
C {devices/lab_wire.sym} 1300 830 0 0 {name=l21 sig_type=std_logic lab=WBLB_DRIVE_B}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l3 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l4 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l5 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l6 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 520 340 0 1 {name=l7 sig_type=std_logic lab=WDE_B}
C {devices/lab_pin.sym} 200 140 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 540 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 240 0 0 {name=l10 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l11 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l12 sig_type=std_logic lab=DATA}
C {devices/lab_pin.sym} 1080 440 0 0 {name=l13 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 700 660 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 1060 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 760 0 0 {name=l16 sig_type=std_logic lab=WDE}
C {devices/lab_pin.sym} 1080 760 0 0 {name=l17 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 1080 880 0 0 {name=l18 sig_type=std_logic lab=DATA_B}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l19 sig_type=std_logic lab=WDE}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 240 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 400 440 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -380 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -300 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M6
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 -340 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 840 -140 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 -380 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1260 -300 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -180 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 1260 -100 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 240 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 240 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 360 0 0 {name=M15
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 440 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 240 0 0 {name=M17
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 440 0 0 {name=M18
W=1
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 840 760 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 760 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 1100 880 0 0 {name=M21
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 960 0 0 {name=M22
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 760 0 0 {name=M23
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 960 0 0 {name=M24
W=1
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
