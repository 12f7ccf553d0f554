* ------------------------------------------------------------------
* zapsram8_core.spice: transistor-level core of the macro
* ------------------------------------------------------------------
* Written by scripts/gen_core.py; edit the script, not this file.

.subckt zapsram8_core PRE_N PARK RWL_EN SAE WWL_EN WDE ADDR0 ADDR1 ADDR2 ADDR3 D0 D1 D2 D3 D4 D5 D6
+ D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DONE IDLE
+ VDD_CELL VDD_PRE VDD_ROW VDD_COL VDD_CTRL VSS

* control buffers, interlocks, read done and write replica delay
xcontrol PRE_N PARK RWL_EN SAE WWL_EN WDE ADDR0 ADDR1 ADDR2 ADDR3 detect wblb_r pre_n_i park_i
+ rwl_en_i sae_i wwl_en_i wde_i a0 a1 a2 a3 rwl_r DONE IDLE VDD_CTRL VSS zapsram8_core_ctrl

* The slices carry rwl_en_i, wwl_en_i, sae_i, wde_i and detect. Precharge and
* park climb to the precharge row and the address stays in the corner, which
* is not drawn yet, so those keep their estimated loads.
cpre_n_i pre_n_i VSS 15f
cpark_i park_i VSS 15f
ca0 a0 VSS 15f
ca1 a1 VSS 15f
ca2 a2 VSS 15f
ca3 a3 VSS 15f

* predecoders in the corner and the row slices
xpredecoder a0 a1 a2 a3 pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 VDD_ROW VSS
+ zapsram8_predecoder
xrows pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 rwl_en_i wwl_en_i rwl0 rwl1 rwl2 rwl3 rwl4
+ rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6
+ wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD_ROW VSS zapsram8_rows

* array with its replica row and column and its precharge row
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0
+ rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2
+ wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3
+ wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3
+ rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rwl_r wbl_r wblb_r rbl_r pre_n_i
+ park_i VDD_CELL VDD_PRE VSS zapsram8_array

* column slices, the replica column's with the replica sense
xcolumns rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_r
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1
+ wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 wbl_r
+ wblb_r D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11
+ Q12 Q13 Q14 Q15 sae_i wde_i detect VDD_COL VSS zapsram8_columns
.ends zapsram8_core
