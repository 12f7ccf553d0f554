* ------------------------------------------------------------------
* function_corners.sp: row 15 through the RTL controller in Icarus
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/function_corners.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Inputs and outputs
* ------------------------------------------------------------------
.include include/inputs.spice
.include include/outputs.spice

* ------------------------------------------------------------------
* Controller in Icarus
* ------------------------------------------------------------------
* The bridges switch at vdd/2 and swing the full supply, because the
* defaults assume 3.3 V and 1 ns. d_cosim takes the module's inputs and
* then its outputs in declaration order, each vector from its top bit.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model ctrl_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/zapsram8_ctrl_cosim.vvp"] delay=10p

abridge_in  [clk cen wen rst_n a3 a2 a1 a0 done idle]
+           [clk_d cen_d wen_d rst_n_d a3_d a2_d a1_d a0_d done_d idle_d] to_digital
acontroller [clk_d cen_d wen_d rst_n_d a3_d a2_d a1_d a0_d done_d idle_d]
+           [pre_n_d park_d rwl_en_d sae_d wwl_en_d wde_d addr3_d addr2_d addr1_d addr0_d
+            edge7_d edge6_d edge5_d edge4_d edge3_d edge2_d edge1_d edge0_d] ctrl_rtl
abridge_out [pre_n_d park_d rwl_en_d sae_d wwl_en_d wde_d addr3_d addr2_d addr1_d addr0_d]
+           [pre_n_o park_o rwl_en_o sae_o wwl_en_o wde_o addr3_o addr2_o addr1_o addr0_o] to_analog
abridge_cnt [edge7_d edge6_d edge5_d edge4_d edge3_d edge2_d edge1_d edge0_d]
+           [edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0] to_analog

* clock edges the RTL counted, as one number
bedges edges 0 v = (v(edge7) > vdd/2) * 128 + (v(edge6) > vdd/2) * 64 + (v(edge5) > vdd/2) * 32
+                + (v(edge4) > vdd/2) * 16 + (v(edge3) > vdd/2) * 8 + (v(edge2) > vdd/2) * 4
+                + (v(edge1) > vdd/2) * 2 + (v(edge0) > vdd/2)

* Each bridged output enters the core through a kit buffer.
xbuffer_pre_n  pre_n_o  0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_2
xbuffer_park   park_o   0 0 vdd vdd park   sky130_fd_sc_hd__buf_2
xbuffer_rwl_en rwl_en_o 0 0 vdd vdd rwl_en sky130_fd_sc_hd__buf_2
xbuffer_sae    sae_o    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_2
xbuffer_wwl_en wwl_en_o 0 0 vdd vdd wwl_en sky130_fd_sc_hd__buf_2
xbuffer_wde    wde_o    0 0 vdd vdd wde    sky130_fd_sc_hd__buf_2
xbuffer_addr0  addr0_o  0 0 vdd vdd addr0  sky130_fd_sc_hd__buf_2
xbuffer_addr1  addr1_o  0 0 vdd vdd addr1  sky130_fd_sc_hd__buf_2
xbuffer_addr2  addr2_o  0 0 vdd vdd addr2  sky130_fd_sc_hd__buf_2
xbuffer_addr3  addr3_o  0 0 vdd vdd addr3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Core
* ------------------------------------------------------------------
xcore pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done idle vdd vdd vdd vdd vdd 0
+ zapsram8_core

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.1n {t_end} uic
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(edges)
+ v(xcore.pre_n_i)

.control
  run
  set wr_singlescale
  set wr_vecnames
  wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(edges)
+ v(xcore.pre_n_i)
.endc
