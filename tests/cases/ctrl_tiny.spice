* ------------------------------------------------------------------
* tiny.spice: tiny on sky130_fd_sc_hd cells, from Yosys
* ------------------------------------------------------------------
.subckt tiny CLK D0 D1 Q0 Q1 READY VDD VSS
X1 VDD CLK VSS VSS VDD VDD open sky130_fd_sc_hd__nand2b_1
X2 D0 open VDD VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dlrtp_1
X3 D1 open VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dlxtp_1
X4 VSS open VSS VSS VDD VDD READY sky130_fd_sc_hd__or2_1
.ends tiny
