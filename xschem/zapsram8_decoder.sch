v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zapsram8_decoder: static 4-to-16 row decoder} 0 -520 0 0 0.5 0.5 {}
T {Written by scripts/gen_row_schematics.py; edit the script, not this file} 0 -500 0 0 0.25 0.25 {}
T {Every pull-up is pfet_01v8_hvt, because the standby address leaves fifteen NOR pull-up stacks off} 0 -480 0 0 0.25 0.25 {}
T {Predecoder NANDs drive four final gates each, the NOR drives the two NAND inputs of one wl_driver} 0 -460 0 0 0.25 0.25 {}
T {NOR pull-ups are 1.26 um in series, which settles within 0.9 ns at ss, far inside the low phase} 0 -440 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 -380 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} 0 -340 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} 0 -320 0 0 {name=p4 lab=A3}
C {devices/opin.sym} 0 -300 0 0 {name=p5 lab=SEL0}
C {devices/opin.sym} 0 -280 0 0 {name=p6 lab=SEL1}
C {devices/opin.sym} 0 -260 0 0 {name=p7 lab=SEL2}
C {devices/opin.sym} 0 -240 0 0 {name=p8 lab=SEL3}
C {devices/opin.sym} 0 -220 0 0 {name=p9 lab=SEL4}
C {devices/opin.sym} 0 -200 0 0 {name=p10 lab=SEL5}
C {devices/opin.sym} 0 -180 0 0 {name=p11 lab=SEL6}
C {devices/opin.sym} 0 -160 0 0 {name=p12 lab=SEL7}
C {devices/opin.sym} 0 -140 0 0 {name=p13 lab=SEL8}
C {devices/opin.sym} 0 -120 0 0 {name=p14 lab=SEL9}
C {devices/opin.sym} 0 -100 0 0 {name=p15 lab=SEL10}
C {devices/opin.sym} 0 -80 0 0 {name=p16 lab=SEL11}
C {devices/opin.sym} 0 -60 0 0 {name=p17 lab=SEL12}
C {devices/opin.sym} 0 -40 0 0 {name=p18 lab=SEL13}
C {devices/opin.sym} 0 -20 0 0 {name=p19 lab=SEL14}
C {devices/opin.sym} 0 0 0 0 {name=p20 lab=SEL15}
C {devices/iopin.sym} 0 20 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p22 lab=VSS}
T {input inverters} 200 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 170 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 200 0 0 {name=l2 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 260 230 0 1 {name=l3 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 260 200 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 340 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 310 0 1 {name=l5 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 220 340 0 0 {name=l6 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 260 370 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 340 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 200 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 200 0 0 {name=l10 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 500 230 0 1 {name=l11 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 500 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 340 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 310 0 1 {name=l13 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 460 340 0 0 {name=l14 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 500 370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 200 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 200 0 0 {name=l18 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 740 230 0 1 {name=l19 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 740 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 340 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 310 0 1 {name=l21 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 700 340 0 0 {name=l22 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 740 370 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 340 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 200 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 980 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 940 200 0 0 {name=l26 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 980 230 0 1 {name=l27 sig_type=std_logic lab=A3_N}
C {devices/lab_pin.sym} 980 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 340 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 310 0 1 {name=l29 sig_type=std_logic lab=A3_N}
C {devices/lab_pin.sym} 940 340 0 0 {name=l30 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 980 370 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 340 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {predecoders, active low} 200 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 600 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l34 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 260 630 0 1 {name=l35 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 260 600 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 360 600 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 380 570 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 600 0 0 {name=l38 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 380 630 0 1 {name=l39 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 380 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 740 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 710 0 1 {name=l41 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 220 740 0 0 {name=l42 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 260 770 0 1 {name=l43 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 260 740 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 840 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 810 0 1 {name=l45 sig_type=std_logic lab=stack_1}
C {devices/lab_pin.sym} 220 840 0 0 {name=l46 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 260 870 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 840 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 600 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 570 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l50 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 1540 630 0 1 {name=l51 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 1540 600 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1640 600 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1660 570 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l54 sig_type=std_logic lab=A3_N}
C {devices/lab_pin.sym} 1660 630 0 1 {name=l55 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 740 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 710 0 1 {name=l57 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 1500 740 0 0 {name=l58 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 1540 770 0 1 {name=l59 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 1540 740 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 840 0 0 {name=M16 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 810 0 1 {name=l61 sig_type=std_logic lab=stack_2}
C {devices/lab_pin.sym} 1500 840 0 0 {name=l62 sig_type=std_logic lab=A3_N}
C {devices/lab_pin.sym} 1540 870 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 840 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 600 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 570 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 600 0 0 {name=l66 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 580 630 0 1 {name=l67 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 580 600 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 600 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 600 0 0 {name=l70 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 700 630 0 1 {name=l71 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 700 600 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 740 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 710 0 1 {name=l73 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 540 740 0 0 {name=l74 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 580 770 0 1 {name=l75 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 580 740 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 840 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 810 0 1 {name=l77 sig_type=std_logic lab=stack_3}
C {devices/lab_pin.sym} 540 840 0 0 {name=l78 sig_type=std_logic lab=A1_N}
C {devices/lab_pin.sym} 580 870 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 840 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 600 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 570 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l82 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l83 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 600 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 570 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 600 0 0 {name=l86 sig_type=std_logic lab=A3_N}
C {devices/lab_pin.sym} 1980 630 0 1 {name=l87 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1980 600 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 740 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 710 0 1 {name=l89 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1820 740 0 0 {name=l90 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1860 770 0 1 {name=l91 sig_type=std_logic lab=stack_4}
C {devices/lab_pin.sym} 1860 740 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 840 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 810 0 1 {name=l93 sig_type=std_logic lab=stack_4}
C {devices/lab_pin.sym} 1820 840 0 0 {name=l94 sig_type=std_logic lab=A3_N}
C {devices/lab_pin.sym} 1860 870 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 840 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 600 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 600 0 0 {name=l98 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 900 630 0 1 {name=l99 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 900 600 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 600 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 600 0 0 {name=l102 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l103 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 740 0 0 {name=M27 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 710 0 1 {name=l105 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 860 740 0 0 {name=l106 sig_type=std_logic lab=A0_N}
C {devices/lab_pin.sym} 900 770 0 1 {name=l107 sig_type=std_logic lab=stack_5}
C {devices/lab_pin.sym} 900 740 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 840 0 0 {name=M28 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 810 0 1 {name=l109 sig_type=std_logic lab=stack_5}
C {devices/lab_pin.sym} 860 840 0 0 {name=l110 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 840 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 600 0 0 {name=M29 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 570 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 600 0 0 {name=l114 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 2180 630 0 1 {name=l115 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 2180 600 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 600 0 0 {name=M30 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2300 570 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 600 0 0 {name=l118 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l119 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 2300 600 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 740 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 710 0 1 {name=l121 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 2140 740 0 0 {name=l122 sig_type=std_logic lab=A2_N}
C {devices/lab_pin.sym} 2180 770 0 1 {name=l123 sig_type=std_logic lab=stack_6}
C {devices/lab_pin.sym} 2180 740 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2160 840 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 810 0 1 {name=l125 sig_type=std_logic lab=stack_6}
C {devices/lab_pin.sym} 2140 840 0 0 {name=l126 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2180 870 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 840 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 600 0 0 {name=M33 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l130 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l131 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 600 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1300 600 0 0 {name=l134 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1340 630 0 1 {name=l135 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1340 600 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 740 0 0 {name=M35 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 710 0 1 {name=l137 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1180 740 0 0 {name=l138 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l139 sig_type=std_logic lab=stack_7}
C {devices/lab_pin.sym} 1220 740 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 840 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l141 sig_type=std_logic lab=stack_7}
C {devices/lab_pin.sym} 1180 840 0 0 {name=l142 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1220 870 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 600 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 570 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l146 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2500 630 0 1 {name=l147 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2500 600 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 600 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 570 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l150 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2620 630 0 1 {name=l151 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2620 600 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 740 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 710 0 1 {name=l153 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2460 740 0 0 {name=l154 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2500 770 0 1 {name=l155 sig_type=std_logic lab=stack_8}
C {devices/lab_pin.sym} 2500 740 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2480 840 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 810 0 1 {name=l157 sig_type=std_logic lab=stack_8}
C {devices/lab_pin.sym} 2460 840 0 0 {name=l158 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 2500 870 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 840 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {final NOR2, SEL high for A = k} 200 1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 1100 0 0 {name=M41 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1070 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l162 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 260 1130 0 1 {name=l163 sig_type=std_logic lab=stack_9}
C {devices/lab_pin.sym} 260 1100 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 1200 0 0 {name=M42 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 1 {name=l165 sig_type=std_logic lab=stack_9}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l166 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 260 1230 0 1 {name=l167 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 1340 0 0 {name=M43 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1310 0 1 {name=l169 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 220 1340 0 0 {name=l170 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 260 1370 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1340 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1340 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1310 0 1 {name=l173 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 340 1340 0 0 {name=l174 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 380 1370 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1340 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 1100 0 0 {name=M45 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l178 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 580 1130 0 1 {name=l179 sig_type=std_logic lab=stack_10}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 1200 0 0 {name=M46 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1170 0 1 {name=l181 sig_type=std_logic lab=stack_10}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l182 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l183 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 1340 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1310 0 1 {name=l185 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l186 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 580 1370 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1340 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 1340 0 0 {name=M48 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1310 0 1 {name=l189 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 660 1340 0 0 {name=l190 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 700 1370 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1340 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1100 0 0 {name=M49 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l194 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l195 sig_type=std_logic lab=stack_11}
C {devices/lab_pin.sym} 900 1100 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1200 0 0 {name=M50 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l197 sig_type=std_logic lab=stack_11}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l198 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l199 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 900 1200 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1340 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1310 0 1 {name=l201 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 860 1340 0 0 {name=l202 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 900 1370 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1340 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1340 0 0 {name=M52 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1310 0 1 {name=l205 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 980 1340 0 0 {name=l206 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1340 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1100 0 0 {name=M53 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l210 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l211 sig_type=std_logic lab=stack_12}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1200 0 0 {name=M54 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l213 sig_type=std_logic lab=stack_12}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l214 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l215 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1340 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1310 0 1 {name=l217 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1180 1340 0 0 {name=l218 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1340 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1340 0 0 {name=M56 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1310 0 1 {name=l221 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 1300 1340 0 0 {name=l222 sig_type=std_logic lab=PH_N0}
C {devices/lab_pin.sym} 1340 1370 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 1340 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 1100 0 0 {name=M57 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1070 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l226 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1540 1130 0 1 {name=l227 sig_type=std_logic lab=stack_13}
C {devices/lab_pin.sym} 1540 1100 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 1200 0 0 {name=M58 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1170 0 1 {name=l229 sig_type=std_logic lab=stack_13}
C {devices/lab_pin.sym} 1500 1200 0 0 {name=l230 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 1540 1230 0 1 {name=l231 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 1540 1200 0 1 {name=l232 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1340 0 0 {name=M59 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1310 0 1 {name=l233 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 1500 1340 0 0 {name=l234 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 1540 1370 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1340 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1340 0 0 {name=M60 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1310 0 1 {name=l237 sig_type=std_logic lab=SEL4}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=l238 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1660 1370 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1340 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 1100 0 0 {name=M61 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 1070 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l242 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1860 1130 0 1 {name=l243 sig_type=std_logic lab=stack_14}
C {devices/lab_pin.sym} 1860 1100 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 1200 0 0 {name=M62 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 1170 0 1 {name=l245 sig_type=std_logic lab=stack_14}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l246 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 1860 1230 0 1 {name=l247 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 1860 1200 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1340 0 0 {name=M63 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1310 0 1 {name=l249 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 1820 1340 0 0 {name=l250 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 1860 1370 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 1340 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1340 0 0 {name=M64 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1310 0 1 {name=l253 sig_type=std_logic lab=SEL5}
C {devices/lab_pin.sym} 1940 1340 0 0 {name=l254 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 1980 1370 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1340 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 1100 0 0 {name=M65 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1070 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 1100 0 0 {name=l258 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 2180 1130 0 1 {name=l259 sig_type=std_logic lab=stack_15}
C {devices/lab_pin.sym} 2180 1100 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 1200 0 0 {name=M66 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1170 0 1 {name=l261 sig_type=std_logic lab=stack_15}
C {devices/lab_pin.sym} 2140 1200 0 0 {name=l262 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 2180 1230 0 1 {name=l263 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2180 1200 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1340 0 0 {name=M67 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1310 0 1 {name=l265 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2140 1340 0 0 {name=l266 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 2180 1370 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1340 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1340 0 0 {name=M68 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1310 0 1 {name=l269 sig_type=std_logic lab=SEL6}
C {devices/lab_pin.sym} 2260 1340 0 0 {name=l270 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 2300 1370 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 1340 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 1100 0 0 {name=M69 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 1070 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 1100 0 0 {name=l274 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 2500 1130 0 1 {name=l275 sig_type=std_logic lab=stack_16}
C {devices/lab_pin.sym} 2500 1100 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 1200 0 0 {name=M70 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 1170 0 1 {name=l277 sig_type=std_logic lab=stack_16}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l278 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 2500 1230 0 1 {name=l279 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2500 1200 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1340 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1310 0 1 {name=l281 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2460 1340 0 0 {name=l282 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 2500 1370 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 1340 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1340 0 0 {name=M72 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1310 0 1 {name=l285 sig_type=std_logic lab=SEL7}
C {devices/lab_pin.sym} 2580 1340 0 0 {name=l286 sig_type=std_logic lab=PH_N1}
C {devices/lab_pin.sym} 2620 1370 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 1340 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 1580 0 0 {name=M73 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1550 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1580 0 0 {name=l290 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 260 1610 0 1 {name=l291 sig_type=std_logic lab=stack_17}
C {devices/lab_pin.sym} 260 1580 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 1680 0 0 {name=M74 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1650 0 1 {name=l293 sig_type=std_logic lab=stack_17}
C {devices/lab_pin.sym} 220 1680 0 0 {name=l294 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 260 1710 0 1 {name=l295 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 260 1680 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 1820 0 0 {name=M75 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1790 0 1 {name=l297 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l298 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 260 1850 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 1820 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1820 0 0 {name=M76 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1790 0 1 {name=l301 sig_type=std_logic lab=SEL8}
C {devices/lab_pin.sym} 340 1820 0 0 {name=l302 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 380 1850 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 1820 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 1580 0 0 {name=M77 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1550 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 1580 0 0 {name=l306 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 580 1610 0 1 {name=l307 sig_type=std_logic lab=stack_18}
C {devices/lab_pin.sym} 580 1580 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 560 1680 0 0 {name=M78 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 580 1650 0 1 {name=l309 sig_type=std_logic lab=stack_18}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l310 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 580 1710 0 1 {name=l311 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 580 1680 0 1 {name=l312 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 560 1820 0 0 {name=M79 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1790 0 1 {name=l313 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 540 1820 0 0 {name=l314 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 580 1850 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 1820 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 1820 0 0 {name=M80 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1790 0 1 {name=l317 sig_type=std_logic lab=SEL9}
C {devices/lab_pin.sym} 660 1820 0 0 {name=l318 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 700 1850 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 1820 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1580 0 0 {name=M81 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1550 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 1580 0 0 {name=l322 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 900 1610 0 1 {name=l323 sig_type=std_logic lab=stack_19}
C {devices/lab_pin.sym} 900 1580 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 880 1680 0 0 {name=M82 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l325 sig_type=std_logic lab=stack_19}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l326 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l327 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 1820 0 0 {name=M83 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l329 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l330 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 1820 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1820 0 0 {name=M84 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1790 0 1 {name=l333 sig_type=std_logic lab=SEL10}
C {devices/lab_pin.sym} 980 1820 0 0 {name=l334 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 1020 1850 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 1820 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1580 0 0 {name=M85 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 1580 0 0 {name=l338 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 1220 1610 0 1 {name=l339 sig_type=std_logic lab=stack_20}
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1680 0 0 {name=M86 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1650 0 1 {name=l341 sig_type=std_logic lab=stack_20}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l342 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=l343 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 1220 1680 0 1 {name=l344 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=M87 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l345 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l346 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l348 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1820 0 0 {name=M88 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1790 0 1 {name=l349 sig_type=std_logic lab=SEL11}
C {devices/lab_pin.sym} 1300 1820 0 0 {name=l350 sig_type=std_logic lab=PH_N2}
C {devices/lab_pin.sym} 1340 1850 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1340 1820 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 1580 0 0 {name=M89 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1550 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 1580 0 0 {name=l354 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 1540 1610 0 1 {name=l355 sig_type=std_logic lab=stack_21}
C {devices/lab_pin.sym} 1540 1580 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1520 1680 0 0 {name=M90 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 1650 0 1 {name=l357 sig_type=std_logic lab=stack_21}
C {devices/lab_pin.sym} 1500 1680 0 0 {name=l358 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 1540 1710 0 1 {name=l359 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 1540 1680 0 1 {name=l360 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1820 0 0 {name=M91 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 1790 0 1 {name=l361 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 1500 1820 0 0 {name=l362 sig_type=std_logic lab=PL_N0}
C {devices/lab_pin.sym} 1540 1850 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 1820 0 1 {name=l364 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1820 0 0 {name=M92 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1790 0 1 {name=l365 sig_type=std_logic lab=SEL12}
C {devices/lab_pin.sym} 1620 1820 0 0 {name=l366 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 1660 1850 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 1820 0 1 {name=l368 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 1580 0 0 {name=M93 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 1550 0 1 {name=l369 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 1580 0 0 {name=l370 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 1860 1610 0 1 {name=l371 sig_type=std_logic lab=stack_22}
C {devices/lab_pin.sym} 1860 1580 0 1 {name=l372 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1840 1680 0 0 {name=M94 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1860 1650 0 1 {name=l373 sig_type=std_logic lab=stack_22}
C {devices/lab_pin.sym} 1820 1680 0 0 {name=l374 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 1860 1710 0 1 {name=l375 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 1860 1680 0 1 {name=l376 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1820 0 0 {name=M95 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1790 0 1 {name=l377 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 1820 1820 0 0 {name=l378 sig_type=std_logic lab=PL_N1}
C {devices/lab_pin.sym} 1860 1850 0 1 {name=l379 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 1820 0 1 {name=l380 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1820 0 0 {name=M96 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1790 0 1 {name=l381 sig_type=std_logic lab=SEL13}
C {devices/lab_pin.sym} 1940 1820 0 0 {name=l382 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 1980 1850 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 1820 0 1 {name=l384 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 1580 0 0 {name=M97 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1550 0 1 {name=l385 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2140 1580 0 0 {name=l386 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2180 1610 0 1 {name=l387 sig_type=std_logic lab=stack_23}
C {devices/lab_pin.sym} 2180 1580 0 1 {name=l388 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2160 1680 0 0 {name=M98 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 1650 0 1 {name=l389 sig_type=std_logic lab=stack_23}
C {devices/lab_pin.sym} 2140 1680 0 0 {name=l390 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 2180 1710 0 1 {name=l391 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 2180 1680 0 1 {name=l392 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1820 0 0 {name=M99 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 1790 0 1 {name=l393 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 2140 1820 0 0 {name=l394 sig_type=std_logic lab=PL_N2}
C {devices/lab_pin.sym} 2180 1850 0 1 {name=l395 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 1820 0 1 {name=l396 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1820 0 0 {name=M100 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2300 1790 0 1 {name=l397 sig_type=std_logic lab=SEL14}
C {devices/lab_pin.sym} 2260 1820 0 0 {name=l398 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2300 1850 0 1 {name=l399 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 1820 0 1 {name=l400 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 1580 0 0 {name=M101 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 1550 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2460 1580 0 0 {name=l402 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2500 1610 0 1 {name=l403 sig_type=std_logic lab=stack_24}
C {devices/lab_pin.sym} 2500 1580 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2480 1680 0 0 {name=M102 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2500 1650 0 1 {name=l405 sig_type=std_logic lab=stack_24}
C {devices/lab_pin.sym} 2460 1680 0 0 {name=l406 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 2500 1710 0 1 {name=l407 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 2500 1680 0 1 {name=l408 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 1820 0 0 {name=M103 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1790 0 1 {name=l409 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 2460 1820 0 0 {name=l410 sig_type=std_logic lab=PL_N3}
C {devices/lab_pin.sym} 2500 1850 0 1 {name=l411 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2500 1820 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1820 0 0 {name=M104 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1790 0 1 {name=l413 sig_type=std_logic lab=SEL15}
C {devices/lab_pin.sym} 2580 1820 0 0 {name=l414 sig_type=std_logic lab=PH_N3}
C {devices/lab_pin.sym} 2620 1850 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2620 1820 0 1 {name=l416 sig_type=std_logic lab=VSS}
