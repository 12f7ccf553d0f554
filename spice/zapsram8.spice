* ------------------------------------------------------------------
* zapsram8.spice: the macro, controller and core on one supply
* ------------------------------------------------------------------
.subckt zapsram8 CLK CEN WEN RST_N A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* controller
xcontroller CLK CEN WEN RST_N A0 A1 A2 A3 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ VDD VSS zapsram8_ctrl

* core
xcore pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 done idle VDD VDD VDD VDD VDD VSS
+ zapsram8_core
.ends zapsram8
