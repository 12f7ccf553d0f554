* ------------------------------------------------------------------
* core_loads.spice: rows and columns that load core_ctrl
* ------------------------------------------------------------------
* The deck names core_ctrl's outputs ra0 to ra3, rwl_en_i, wwl_en_i,
* pre_n_i, park_i, sae_i and wde_i, and its replica nets rwl_r, rbl_r,
* wbl_r and wblb_r.

* ------------------------------------------------------------------
* Row and column loads
* ------------------------------------------------------------------
* A data row's 16 cells as estimated gate and wire loads, 16 read-buffer
* gates and 14 fF on RWL, 32 access gates and 14 fF on WWL, the wire
* as extracted from the drawn array. Its replica column cell is drawn in
* full below.
.subckt row_load SEL RWL_EN WWL_EN RWL WWL VDD VSS
xdriver SEL RWL_EN WWL_EN RWL WWL VDD VSS zapsram8_wl_driver
crwl    RWL VSS 30f
cwwl    WWL VSS 46f
.ends row_load

* A data column's sense stage, write driver and precharge, with its 16
* cells' drains and the extracted wire as 32 fF on each bitline. The
* replica row's dummy, which stores 0, is drawn in full.
.subckt column_load PRE_N PARK SAE WDE D RWL_R Q VDD VSS
xprecharge PRE_N PARK rbl VDD VSS zapsram8_precharge
xsense     rbl SAE Q VDD VSS zapsram8_sense
xwrite     D WDE wbl wblb VDD VSS zapsram8_write_driver
xdummy     VSS RWL_R wbl wblb rbl VSS VDD VDD VSS zapsram8_bitcell
crbl       rbl  VSS 32f
cwbl       wbl  VSS 32f
cwblb      wblb VSS 32f
cq         Q    VSS 10f
.ends column_load


* ------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------
xdecoder ra0 ra1 ra2 ra3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 vdd 0 zapsram8_decoder
xrow0  sel0  rwl_en_i wwl_en_i rwl0  wwl0  vdd 0 row_load
xrow1  sel1  rwl_en_i wwl_en_i rwl1  wwl1  vdd 0 row_load
xrow2  sel2  rwl_en_i wwl_en_i rwl2  wwl2  vdd 0 row_load
xrow3  sel3  rwl_en_i wwl_en_i rwl3  wwl3  vdd 0 row_load
xrow4  sel4  rwl_en_i wwl_en_i rwl4  wwl4  vdd 0 row_load
xrow5  sel5  rwl_en_i wwl_en_i rwl5  wwl5  vdd 0 row_load
xrow6  sel6  rwl_en_i wwl_en_i rwl6  wwl6  vdd 0 row_load
xrow7  sel7  rwl_en_i wwl_en_i rwl7  wwl7  vdd 0 row_load
xrow8  sel8  rwl_en_i wwl_en_i rwl8  wwl8  vdd 0 row_load
xrow9  sel9  rwl_en_i wwl_en_i rwl9  wwl9  vdd 0 row_load
xrow10 sel10 rwl_en_i wwl_en_i rwl10 wwl10 vdd 0 row_load
xrow11 sel11 rwl_en_i wwl_en_i rwl11 wwl11 vdd 0 row_load
xrow12 sel12 rwl_en_i wwl_en_i rwl12 wwl12 vdd 0 row_load
xrow13 sel13 rwl_en_i wwl_en_i rwl13 wwl13 vdd 0 row_load
xrow14 sel14 rwl_en_i wwl_en_i rwl14 wwl14 vdd 0 row_load
xrow15 sel15 rwl_en_i wwl_en_i rwl15 wwl15 vdd 0 row_load

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
xcolumn0  pre_n_i park_i sae_i wde_i d0  rwl_r q0  vdd 0 column_load
xcolumn1  pre_n_i park_i sae_i wde_i d1  rwl_r q1  vdd 0 column_load
xcolumn2  pre_n_i park_i sae_i wde_i d2  rwl_r q2  vdd 0 column_load
xcolumn3  pre_n_i park_i sae_i wde_i d3  rwl_r q3  vdd 0 column_load
xcolumn4  pre_n_i park_i sae_i wde_i d4  rwl_r q4  vdd 0 column_load
xcolumn5  pre_n_i park_i sae_i wde_i d5  rwl_r q5  vdd 0 column_load
xcolumn6  pre_n_i park_i sae_i wde_i d6  rwl_r q6  vdd 0 column_load
xcolumn7  pre_n_i park_i sae_i wde_i d7  rwl_r q7  vdd 0 column_load
xcolumn8  pre_n_i park_i sae_i wde_i d8  rwl_r q8  vdd 0 column_load
xcolumn9  pre_n_i park_i sae_i wde_i d9  rwl_r q9  vdd 0 column_load
xcolumn10 pre_n_i park_i sae_i wde_i d10 rwl_r q10 vdd 0 column_load
xcolumn11 pre_n_i park_i sae_i wde_i d11 rwl_r q11 vdd 0 column_load
xcolumn12 pre_n_i park_i sae_i wde_i d12 rwl_r q12 vdd 0 column_load
xcolumn13 pre_n_i park_i sae_i wde_i d13 rwl_r q13 vdd 0 column_load
xcolumn14 pre_n_i park_i sae_i wde_i d14 rwl_r q14 vdd 0 column_load
xcolumn15 pre_n_i park_i sae_i wde_i d15 rwl_r q15 vdd 0 column_load

* Replica column in full: precharge, 16 dummies on the data rows, the
* active replica cell, and its write driver with D low.
xprecharge_r pre_n_i park_i rbl_r vdd 0 zapsram8_precharge
xwrite_r     0 wde_i wbl_r wblb_r vdd 0 zapsram8_write_driver
xreplica     0 rwl_r wbl_r wblb_r rbl_r vdd 0 vdd 0 zapsram8_bitcell
xdummy0      wwl0  rwl0  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy1      wwl1  rwl1  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy2      wwl2  rwl2  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy3      wwl3  rwl3  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy4      wwl4  rwl4  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy5      wwl5  rwl5  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy6      wwl6  rwl6  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy7      wwl7  rwl7  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy8      wwl8  rwl8  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy9      wwl9  rwl9  wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy10     wwl10 rwl10 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy11     wwl11 rwl11 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy12     wwl12 rwl12 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy13     wwl13 rwl13 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy14     wwl14 rwl14 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy15     wwl15 rwl15 wbl_r wblb_r rbl_r 0 vdd vdd 0 zapsram8_bitcell
crwl_r       rwl_r  0 10f
crbl_r       rbl_r  0 8f
cwbl_r       wbl_r  0 8f
cwblb_r      wblb_r 0 8f

