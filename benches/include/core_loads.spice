* ------------------------------------------------------------------
* core_loads.spice: row and column slices that load core_ctrl
* ------------------------------------------------------------------
* The deck names core_ctrl's outputs ra0 to ra3, rwl_en_i, wwl_en_i,
* pre_n_i, park_i, sae_i and wde_i, its input detect, and the replica
* nets rwl_r, rbl_r, wbl_r and wblb_r. The row and column slices are
* whole, so sign-off simulates their extracted layouts. The array is
* drawn as the replica column and the replica row's dummies, with each
* data row and column as the gate, drain and wire loads that the drawn
* array's extraction gives.

* ------------------------------------------------------------------
* Array loads
* ------------------------------------------------------------------
* A data row's 16 read-buffer gates and 14 fF of wire on RWL, 32 access
* gates and 14 fF on WWL.
.subckt row_load RWL WWL VSS
crwl RWL VSS 30f
cwwl WWL VSS 46f
.ends row_load

* A data column's precharge, its 16 cells' drains and the wire as 32 fF
* on each bitline, and the replica row's dummy, which stores 0.
.subckt column_load PRE_N PARK RWL_R RBL WBL WBLB VDD VSS
xprecharge PRE_N PARK RBL VDD VSS zapsram8_precharge
xdummy     VSS RWL_R WBL WBLB RBL VSS VDD VDD VSS zapsram8_bitcell
crbl       RBL  VSS 32f
cwbl       WBL  VSS 32f
cwblb      WBLB VSS 32f
.ends column_load

* ------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------
xpredecoder ra0 ra1 ra2 ra3 pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 vdd 0 zapsram8_predecoder
xrows pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 rwl_en_i wwl_en_i
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd 0 zapsram8_rows
xrow_load0  rwl0  wwl0  0 row_load
xrow_load1  rwl1  wwl1  0 row_load
xrow_load2  rwl2  wwl2  0 row_load
xrow_load3  rwl3  wwl3  0 row_load
xrow_load4  rwl4  wwl4  0 row_load
xrow_load5  rwl5  wwl5  0 row_load
xrow_load6  rwl6  wwl6  0 row_load
xrow_load7  rwl7  wwl7  0 row_load
xrow_load8  rwl8  wwl8  0 row_load
xrow_load9  rwl9  wwl9  0 row_load
xrow_load10 rwl10 wwl10 0 row_load
xrow_load11 rwl11 wwl11 0 row_load
xrow_load12 rwl12 wwl12 0 row_load
xrow_load13 rwl13 wwl13 0 row_load
xrow_load14 rwl14 wwl14 0 row_load
xrow_load15 rwl15 wwl15 0 row_load

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
xcolumns rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_r
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 wbl_r wblb_r
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sae_i wde_i detect vdd 0 zapsram8_columns
xcolumn_load0  pre_n_i park_i rwl_r rbl0  wbl0  wblb0  vdd 0 column_load
xcolumn_load1  pre_n_i park_i rwl_r rbl1  wbl1  wblb1  vdd 0 column_load
xcolumn_load2  pre_n_i park_i rwl_r rbl2  wbl2  wblb2  vdd 0 column_load
xcolumn_load3  pre_n_i park_i rwl_r rbl3  wbl3  wblb3  vdd 0 column_load
xcolumn_load4  pre_n_i park_i rwl_r rbl4  wbl4  wblb4  vdd 0 column_load
xcolumn_load5  pre_n_i park_i rwl_r rbl5  wbl5  wblb5  vdd 0 column_load
xcolumn_load6  pre_n_i park_i rwl_r rbl6  wbl6  wblb6  vdd 0 column_load
xcolumn_load7  pre_n_i park_i rwl_r rbl7  wbl7  wblb7  vdd 0 column_load
xcolumn_load8  pre_n_i park_i rwl_r rbl8  wbl8  wblb8  vdd 0 column_load
xcolumn_load9  pre_n_i park_i rwl_r rbl9  wbl9  wblb9  vdd 0 column_load
xcolumn_load10 pre_n_i park_i rwl_r rbl10 wbl10 wblb10 vdd 0 column_load
xcolumn_load11 pre_n_i park_i rwl_r rbl11 wbl11 wblb11 vdd 0 column_load
xcolumn_load12 pre_n_i park_i rwl_r rbl12 wbl12 wblb12 vdd 0 column_load
xcolumn_load13 pre_n_i park_i rwl_r rbl13 wbl13 wblb13 vdd 0 column_load
xcolumn_load14 pre_n_i park_i rwl_r rbl14 wbl14 wblb14 vdd 0 column_load
xcolumn_load15 pre_n_i park_i rwl_r rbl15 wbl15 wblb15 vdd 0 column_load
cq0  q0  0 10f
cq1  q1  0 10f
cq2  q2  0 10f
cq3  q3  0 10f
cq4  q4  0 10f
cq5  q5  0 10f
cq6  q6  0 10f
cq7  q7  0 10f
cq8  q8  0 10f
cq9  q9  0 10f
cq10 q10 0 10f
cq11 q11 0 10f
cq12 q12 0 10f
cq13 q13 0 10f
cq14 q14 0 10f
cq15 q15 0 10f

* Replica column: precharge, 16 dummies on the data rows and the active
* replica cell.
xprecharge_r pre_n_i park_i rbl_r vdd 0 zapsram8_precharge
xreplica     0 rwl_r wbl_r wblb_r rbl_r vdd 0 vdd 0 zapsram8_bitcell
xdummy0  wwl0  rwl0  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy1  wwl1  rwl1  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy2  wwl2  rwl2  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy3  wwl3  rwl3  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy4  wwl4  rwl4  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy5  wwl5  rwl5  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy6  wwl6  rwl6  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy7  wwl7  rwl7  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy8  wwl8  rwl8  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy9  wwl9  rwl9  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy10 wwl10 rwl10 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy11 wwl11 rwl11 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy12 wwl12 rwl12 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy13 wwl13 rwl13 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy14 wwl14 rwl14 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy15 wwl15 rwl15 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
crwl_r       rwl_r  0 10f
crbl_r       rbl_r  0 8f
cwbl_r       wbl_r  0 8f
cwblb_r      wblb_r 0 8f
