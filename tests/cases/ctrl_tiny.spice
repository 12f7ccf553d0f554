* ------------------------------------------------------------------
* tiny.spice: tiny flat on sky130_fd_sc_hd transistors, from Yosys
* ------------------------------------------------------------------
.subckt tiny CLK D0 D1 Q0 Q1 READY VDD VSS
* X1 sky130_fd_sc_hd__nand2b_1 $abc$1$inverter
X1_0 X1_a_206_47 X1_a_27_93 open VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1_1 X1_a_27_93 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1_2 VSS CLK X1_a_206_47 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1_3 VDD CLK open VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X1_4 X1_a_27_93 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1_5 open X1_a_27_93 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X2 sky130_fd_sc_hd__dlrtp_1 latch_low
X2_0 VDD X2_a_560_425 X2_a_711_21 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2_1 X2_a_711_21 X2_a_560_425 X2_a_929_47 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2_2 X2_a_711_21 VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2_3 VDD X2_a_299_47 X2_a_465_369 VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2_4 X2_a_299_47 D0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2_5 X2_a_654_47 X2_a_711_21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_6 VDD X2_a_711_21 Q0 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2_7 X2_a_465_369 X2_a_27_47 X2_a_560_425 VDD sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X2_8 X2_a_465_47 X2_a_193_47 X2_a_560_425 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_9 X2_a_560_425 X2_a_27_47 X2_a_654_47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_10 X2_a_664_425 X2_a_711_21 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_11 VSS X2_a_299_47 X2_a_465_47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_12 VSS X2_a_27_47 X2_a_193_47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_13 X2_a_27_47 open VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_14 X2_a_27_47 open VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2_15 VSS X2_a_711_21 Q0 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2_16 VDD X2_a_27_47 X2_a_193_47 VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X2_17 X2_a_560_425 X2_a_193_47 X2_a_664_425 VDD sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X2_18 X2_a_299_47 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2_19 X2_a_929_47 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* X3 sky130_fd_sc_hd__dlxtp_1 latch_high
X3_0 X3_a_560_47 X3_a_193_47 X3_a_644_413 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_1 X3_a_713_21 X3_a_560_47 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3_2 X3_a_560_47 X3_a_27_47 X3_a_659_47 VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X3_3 X3_a_465_369 X3_a_27_47 X3_a_560_47 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_4 VDD X3_a_299_47 X3_a_465_369 VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X3_5 X3_a_644_413 X3_a_713_21 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_6 X3_a_713_21 X3_a_560_47 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3_7 X3_a_299_47 D1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X3_8 VSS X3_a_713_21 Q1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3_9 VSS X3_a_299_47 X3_a_465_47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_10 X3_a_659_47 X3_a_713_21 VSS VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X3_11 VSS X3_a_27_47 X3_a_193_47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_12 X3_a_27_47 open VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_13 X3_a_27_47 open VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X3_14 VDD X3_a_27_47 X3_a_193_47 VDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
X3_15 X3_a_299_47 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3_16 X3_a_465_47 X3_a_193_47 X3_a_560_47 VSS sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3
X3_17 VDD X3_a_713_21 Q1 VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* X4 sky130_fd_sc_hd__or2_1 tie
X4_0 X4_a_150_297 VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4_1 VSS X4_a_68_297 READY VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4_2 VSS open X4_a_68_297 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4_3 X4_a_68_297 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4_4 X4_a_68_297 open X4_a_150_297 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4_5 VDD X4_a_68_297 READY VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tiny
