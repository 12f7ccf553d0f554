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
* Energy runs from the read's rising edge to the next one, so it
* includes the precharge that restores the bitlines.
.tran 0.05n {t_end} uic
.meas tran e_ctrl_pj      integ par('-i(vctrl) * vdd * 1e12')      from={t_read} to={t_read + 10n}
.meas tran e_cell_pj      integ par('-i(vcell) * vdd * 1e12')      from={t_read} to={t_read + 10n}
.meas tran e_pre_pj       integ par('-i(vpre) * vdd * 1e12')       from={t_read} to={t_read + 10n}
.meas tran e_row_pj       integ par('-i(vrow) * vdd * 1e12')       from={t_read} to={t_read + 10n}
.meas tran e_col_pj       integ par('-i(vcol) * vdd * 1e12')       from={t_read} to={t_read + 10n}
.meas tran e_core_ctrl_pj integ par('-i(vcore_ctrl) * vdd * 1e12') from={t_read} to={t_read + 10n}
.meas tran q_word         find v(q0) at={t_read + 9.5n}
.meas tran e_read_pj      param='e_ctrl_pj + e_cell_pj + e_pre_pj + e_row_pj + e_col_pj + e_core_ctrl_pj'
