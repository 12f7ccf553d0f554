* ------------------------------------------------------------------
* read_energy.sp: read of a word that discharges every bitline
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/read_energy.spice
.include include/inputs.spice
.include include/outputs.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* The input buffers sit on vddio, so the macro's supplies carry the
* decoder, control, bitlines, sense stages and Q outputs alone. Each
* block has a source of its own, as in the standby bench.
vddio      vddio      0 {vdd}
vctrl      vdd_ctrl   0 {vdd}
vcell      vdd_cell   0 {vdd}
vpre       vdd_pre    0 {vdd}
vrow       vdd_row    0 {vdd}
vcol       vdd_col    0 {vdd}
vcore_ctrl vdd_core_ctrl 0 {vdd}

* ------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------
xctrl clk cen wen rst_n a0 a1 a2 a3 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ vdd_ctrl 0 zapsram8_ctrl
xcore pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11
+ d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done idle vdd_cell vdd_pre
+ vdd_row vdd_col vdd_core_ctrl 0 zapsram8_core

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* Energy runs from each measured read's rising edge to the next one, so
* it includes the precharge that restores the bitlines and the step to
* the next read's address. The figure is the worse of the two reads.
.tran 0.05n {t_end} uic
.save i(vctrl) i(vcell) i(vpre) i(vrow) i(vcol) i(vcore_ctrl) v(xcore.pre_n_i)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* read of row 1 after row 14
.meas tran q_ctrl_14_1        integ i(vctrl)      from={t_read_14_1} to={t_read_14_1 + 10n}
.meas tran q_cell_14_1        integ i(vcell)      from={t_read_14_1} to={t_read_14_1 + 10n}
.meas tran q_pre_14_1         integ i(vpre)       from={t_read_14_1} to={t_read_14_1 + 10n}
.meas tran q_row_14_1         integ i(vrow)       from={t_read_14_1} to={t_read_14_1 + 10n}
.meas tran q_col_14_1         integ i(vcol)       from={t_read_14_1} to={t_read_14_1 + 10n}
.meas tran q_core_ctrl_14_1   integ i(vcore_ctrl) from={t_read_14_1} to={t_read_14_1 + 10n}
.meas tran e_ctrl_14_1_pj        param='-q_ctrl_14_1 * vdd * 1e12'
.meas tran e_cell_14_1_pj        param='-q_cell_14_1 * vdd * 1e12'
.meas tran e_pre_14_1_pj         param='-q_pre_14_1 * vdd * 1e12'
.meas tran e_row_14_1_pj         param='-q_row_14_1 * vdd * 1e12'
.meas tran e_col_14_1_pj         param='-q_col_14_1 * vdd * 1e12'
.meas tran e_core_ctrl_14_1_pj   param='-q_core_ctrl_14_1 * vdd * 1e12'
.meas tran e_read_14_1_pj        param='e_ctrl_14_1_pj + e_cell_14_1_pj + e_pre_14_1_pj + e_row_14_1_pj
+                                     + e_col_14_1_pj + e_core_ctrl_14_1_pj'

* read of row 15 after row 0
.meas tran q_ctrl_0_15        integ i(vctrl)      from={t_read_0_15} to={t_read_0_15 + 10n}
.meas tran q_cell_0_15        integ i(vcell)      from={t_read_0_15} to={t_read_0_15 + 10n}
.meas tran q_pre_0_15         integ i(vpre)       from={t_read_0_15} to={t_read_0_15 + 10n}
.meas tran q_row_0_15         integ i(vrow)       from={t_read_0_15} to={t_read_0_15 + 10n}
.meas tran q_col_0_15         integ i(vcol)       from={t_read_0_15} to={t_read_0_15 + 10n}
.meas tran q_core_ctrl_0_15   integ i(vcore_ctrl) from={t_read_0_15} to={t_read_0_15 + 10n}
.meas tran e_ctrl_0_15_pj        param='-q_ctrl_0_15 * vdd * 1e12'
.meas tran e_cell_0_15_pj        param='-q_cell_0_15 * vdd * 1e12'
.meas tran e_pre_0_15_pj         param='-q_pre_0_15 * vdd * 1e12'
.meas tran e_row_0_15_pj         param='-q_row_0_15 * vdd * 1e12'
.meas tran e_col_0_15_pj         param='-q_col_0_15 * vdd * 1e12'
.meas tran e_core_ctrl_0_15_pj   param='-q_core_ctrl_0_15 * vdd * 1e12'
.meas tran e_read_0_15_pj        param='e_ctrl_0_15_pj + e_cell_0_15_pj + e_pre_0_15_pj + e_row_0_15_pj
+                                     + e_col_0_15_pj + e_core_ctrl_0_15_pj'

.meas tran e_read_pj param='max(e_read_14_1_pj, e_read_0_15_pj)'

* Q of every read, for the read-back score. ngspice -b runs the deck's
* .meas lines again in a second run unless the control block quits.
.control
  run
  set wr_singlescale
  set wr_vecnames
  wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.pre_n_i)
  quit
.endc
