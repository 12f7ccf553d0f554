v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_corner: core_ctrl and the predecoders} -500 -520 0 0 0.5 0.5 {}
T {core_ctrl runs on VDD_CTRL and the predecoders on VDD_ROW, so that energy and leakage split by block} -500 -460 0 0 0.25 0.25 {}
T {The latched address runs from core_ctrl to the predecoders} 420 -330 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 -140 0 0 {name=p1 lab=PRE_N}
C {devices/ipin.sym} -300 -120 0 0 {name=p2 lab=PARK}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=RWL_EN}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=SAE}
C {devices/ipin.sym} -300 -60 0 0 {name=p5 lab=WWL_EN}
C {devices/ipin.sym} -300 -40 0 0 {name=p6 lab=WDE}
C {devices/ipin.sym} -300 -20 0 0 {name=p7 lab=ADDR0}
C {devices/ipin.sym} -300 0 0 0 {name=p8 lab=ADDR1}
C {devices/ipin.sym} -300 20 0 0 {name=p9 lab=ADDR2}
C {devices/ipin.sym} -300 40 0 0 {name=p10 lab=ADDR3}
C {devices/ipin.sym} -300 60 0 0 {name=p11 lab=DETECT}
C {devices/ipin.sym} -300 80 0 0 {name=p12 lab=WBLB_R}
C {devices/opin.sym} 400 -140 0 0 {name=p13 lab=PRE_N_I}
C {devices/opin.sym} 400 -120 0 0 {name=p14 lab=PARK_I}
C {devices/opin.sym} 400 -100 0 0 {name=p15 lab=RWL_EN_I}
C {devices/opin.sym} 400 -80 0 0 {name=p16 lab=SAE_I}
C {devices/opin.sym} 400 -60 0 0 {name=p17 lab=WWL_EN_I}
C {devices/opin.sym} 400 -40 0 0 {name=p18 lab=WDE_I}
C {devices/opin.sym} 400 60 0 0 {name=p19 lab=RWL_R}
C {devices/opin.sym} 400 80 0 0 {name=p20 lab=DONE}
C {devices/opin.sym} 400 100 0 0 {name=p21 lab=IDLE}
C {devices/opin.sym} 1200 220 0 0 {name=p22 lab=PL_N0}
C {devices/opin.sym} 1200 240 0 0 {name=p23 lab=PL_N1}
C {devices/opin.sym} 1200 260 0 0 {name=p24 lab=PL_N2}
C {devices/opin.sym} 1200 280 0 0 {name=p25 lab=PL_N3}
C {devices/opin.sym} 1200 300 0 0 {name=p26 lab=PH_N0}
C {devices/opin.sym} 1200 320 0 0 {name=p27 lab=PH_N1}
C {devices/opin.sym} 1200 340 0 0 {name=p28 lab=PH_N2}
C {devices/opin.sym} 1200 360 0 0 {name=p29 lab=PH_N3}
C {devices/iopin.sym} -240 120 0 1 {name=p30 lab=VDD_CTRL}
C {devices/iopin.sym} 660 360 0 1 {name=p31 lab=VDD_ROW}
C {devices/iopin.sym} -240 140 0 1 {name=p32 lab=VSS}
C {devices/lab_pin.sym} 720 380 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 160 -20 0 0 {name=l2 sig_type=std_logic lab=A0}
C {devices/lab_wire.sym} 160 0 0 0 {name=l3 sig_type=std_logic lab=A1}
C {devices/lab_wire.sym} 160 20 0 0 {name=l4 sig_type=std_logic lab=A2}
C {devices/lab_wire.sym} 160 40 0 0 {name=l5 sig_type=std_logic lab=A3}
C {zapsram8_core_ctrl.sym} 0 0 0 0 {name=xcontrol}
C {zapsram8_predecoder.sym} 900 300 0 0 {name=xpredecoder}
N -300 -140 -100 -140 {lab=PRE_N}
N -300 -120 -100 -120 {lab=PARK}
N -300 -100 -100 -100 {lab=RWL_EN}
N -300 -80 -100 -80 {lab=SAE}
N -300 -60 -100 -60 {lab=WWL_EN}
N -300 -40 -100 -40 {lab=WDE}
N -300 -20 -100 -20 {lab=ADDR0}
N -300 0 -100 0 {lab=ADDR1}
N -300 20 -100 20 {lab=ADDR2}
N -300 40 -100 40 {lab=ADDR3}
N -300 60 -100 60 {lab=DETECT}
N -300 80 -100 80 {lab=WBLB_R}
N 100 -140 400 -140 {lab=PRE_N_I}
N 100 -120 400 -120 {lab=PARK_I}
N 100 -100 400 -100 {lab=RWL_EN_I}
N 100 -80 400 -80 {lab=SAE_I}
N 100 -60 400 -60 {lab=WWL_EN_I}
N 100 -40 400 -40 {lab=WDE_I}
N 100 60 400 60 {lab=RWL_R}
N 100 80 400 80 {lab=DONE}
N 100 100 400 100 {lab=IDLE}
N 1000 220 1200 220 {lab=PL_N0}
N 1000 240 1200 240 {lab=PL_N1}
N 1000 260 1200 260 {lab=PL_N2}
N 1000 280 1200 280 {lab=PL_N3}
N 1000 300 1200 300 {lab=PH_N0}
N 1000 320 1200 320 {lab=PH_N1}
N 1000 340 1200 340 {lab=PH_N2}
N 1000 360 1200 360 {lab=PH_N3}
N -240 120 -100 120 {lab=VDD_CTRL}
N 660 360 800 360 {lab=VDD_ROW}
N -240 140 -100 140 {lab=VSS}
N 720 380 800 380 {lab=VSS}
N 100 -20 200 -20 {lab=A0}
N 200 -20 200 220 {lab=A0}
N 200 220 800 220 {lab=A0}
N 100 0 240 0 {lab=A1}
N 240 0 240 240 {lab=A1}
N 240 240 800 240 {lab=A1}
N 100 20 280 20 {lab=A2}
N 280 20 280 260 {lab=A2}
N 280 260 800 260 {lab=A2}
N 100 40 320 40 {lab=A3}
N 320 40 320 280 {lab=A3}
N 320 280 800 280 {lab=A3}
