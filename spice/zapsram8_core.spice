* ------------------------------------------------------------------
* zapsram8_core.spice: transistor-level core of the macro
* ------------------------------------------------------------------
* Written by scripts/gen_core.py; edit the script, not this file.

.subckt zapsram8_core PRE_N PARK RWL_EN SAE WWL_EN WDE ADDR0 ADDR1 ADDR2 ADDR3 D0 D1 D2 D3 D4 D5 D6
+ D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 DONE IDLE
+ VDD_CELL VDD_PRE VDD_ROW VDD_COL VDD_CTRL VSS

* control buffers, interlocks, read done and write replica delay, and the
* replica column's sense, which drives detect back beside sae_i
xcontrol PRE_N PARK RWL_EN SAE WWL_EN WDE ADDR0 ADDR1 ADDR2 ADDR3 detect wblb_r pre_n_i park_i
+ rwl_en_i sae_i wwl_en_i wde_i a0 a1 a2 a3 rwl_r DONE IDLE VDD_CTRL VSS zapsram8_core_ctrl
xdetect rbl_r detect VDD_COL VSS zapsram8_replica_sense
cdetect detect VSS 15f

* estimated control spine loads, until the core is drawn
cpre_n_i pre_n_i VSS 15f
cpark_i park_i VSS 15f
crwl_en_i rwl_en_i VSS 15f
csae_i sae_i VSS 15f
cwwl_en_i wwl_en_i VSS 15f
cwde_i wde_i VSS 15f
ca0 a0 VSS 15f
ca1 a1 VSS 15f
ca2 a2 VSS 15f
ca3 a3 VSS 15f

* row decoder and wordline drivers
xdecoder a0 a1 a2 a3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 VDD_ROW VSS zapsram8_decoder
xwordline0 sel0 rwl_en_i wwl_en_i rwl0 wwl0 VDD_ROW VSS zapsram8_wl_driver
xwordline1 sel1 rwl_en_i wwl_en_i rwl1 wwl1 VDD_ROW VSS zapsram8_wl_driver
xwordline2 sel2 rwl_en_i wwl_en_i rwl2 wwl2 VDD_ROW VSS zapsram8_wl_driver
xwordline3 sel3 rwl_en_i wwl_en_i rwl3 wwl3 VDD_ROW VSS zapsram8_wl_driver
xwordline4 sel4 rwl_en_i wwl_en_i rwl4 wwl4 VDD_ROW VSS zapsram8_wl_driver
xwordline5 sel5 rwl_en_i wwl_en_i rwl5 wwl5 VDD_ROW VSS zapsram8_wl_driver
xwordline6 sel6 rwl_en_i wwl_en_i rwl6 wwl6 VDD_ROW VSS zapsram8_wl_driver
xwordline7 sel7 rwl_en_i wwl_en_i rwl7 wwl7 VDD_ROW VSS zapsram8_wl_driver
xwordline8 sel8 rwl_en_i wwl_en_i rwl8 wwl8 VDD_ROW VSS zapsram8_wl_driver
xwordline9 sel9 rwl_en_i wwl_en_i rwl9 wwl9 VDD_ROW VSS zapsram8_wl_driver
xwordline10 sel10 rwl_en_i wwl_en_i rwl10 wwl10 VDD_ROW VSS zapsram8_wl_driver
xwordline11 sel11 rwl_en_i wwl_en_i rwl11 wwl11 VDD_ROW VSS zapsram8_wl_driver
xwordline12 sel12 rwl_en_i wwl_en_i rwl12 wwl12 VDD_ROW VSS zapsram8_wl_driver
xwordline13 sel13 rwl_en_i wwl_en_i rwl13 wwl13 VDD_ROW VSS zapsram8_wl_driver
xwordline14 sel14 rwl_en_i wwl_en_i rwl14 wwl14 VDD_ROW VSS zapsram8_wl_driver
xwordline15 sel15 rwl_en_i wwl_en_i rwl15 wwl15 VDD_ROW VSS zapsram8_wl_driver

* array with its replica row and column and its precharge row
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0
+ rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2
+ wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3
+ wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3
+ rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rwl_r wbl_r wblb_r rbl_r pre_n_i
+ park_i VDD_CELL VDD_PRE VSS zapsram8_array

* sense stages and write drivers, the replica column's driver last with D low
xsense0 rbl0 sae_i Q0 VDD_COL VSS zapsram8_sense
xsense1 rbl1 sae_i Q1 VDD_COL VSS zapsram8_sense
xsense2 rbl2 sae_i Q2 VDD_COL VSS zapsram8_sense
xsense3 rbl3 sae_i Q3 VDD_COL VSS zapsram8_sense
xsense4 rbl4 sae_i Q4 VDD_COL VSS zapsram8_sense
xsense5 rbl5 sae_i Q5 VDD_COL VSS zapsram8_sense
xsense6 rbl6 sae_i Q6 VDD_COL VSS zapsram8_sense
xsense7 rbl7 sae_i Q7 VDD_COL VSS zapsram8_sense
xsense8 rbl8 sae_i Q8 VDD_COL VSS zapsram8_sense
xsense9 rbl9 sae_i Q9 VDD_COL VSS zapsram8_sense
xsense10 rbl10 sae_i Q10 VDD_COL VSS zapsram8_sense
xsense11 rbl11 sae_i Q11 VDD_COL VSS zapsram8_sense
xsense12 rbl12 sae_i Q12 VDD_COL VSS zapsram8_sense
xsense13 rbl13 sae_i Q13 VDD_COL VSS zapsram8_sense
xsense14 rbl14 sae_i Q14 VDD_COL VSS zapsram8_sense
xsense15 rbl15 sae_i Q15 VDD_COL VSS zapsram8_sense
xwrite0 D0 wde_i wbl0 wblb0 VDD_COL VSS zapsram8_write_driver
xwrite1 D1 wde_i wbl1 wblb1 VDD_COL VSS zapsram8_write_driver
xwrite2 D2 wde_i wbl2 wblb2 VDD_COL VSS zapsram8_write_driver
xwrite3 D3 wde_i wbl3 wblb3 VDD_COL VSS zapsram8_write_driver
xwrite4 D4 wde_i wbl4 wblb4 VDD_COL VSS zapsram8_write_driver
xwrite5 D5 wde_i wbl5 wblb5 VDD_COL VSS zapsram8_write_driver
xwrite6 D6 wde_i wbl6 wblb6 VDD_COL VSS zapsram8_write_driver
xwrite7 D7 wde_i wbl7 wblb7 VDD_COL VSS zapsram8_write_driver
xwrite8 D8 wde_i wbl8 wblb8 VDD_COL VSS zapsram8_write_driver
xwrite9 D9 wde_i wbl9 wblb9 VDD_COL VSS zapsram8_write_driver
xwrite10 D10 wde_i wbl10 wblb10 VDD_COL VSS zapsram8_write_driver
xwrite11 D11 wde_i wbl11 wblb11 VDD_COL VSS zapsram8_write_driver
xwrite12 D12 wde_i wbl12 wblb12 VDD_COL VSS zapsram8_write_driver
xwrite13 D13 wde_i wbl13 wblb13 VDD_COL VSS zapsram8_write_driver
xwrite14 D14 wde_i wbl14 wblb14 VDD_COL VSS zapsram8_write_driver
xwrite15 D15 wde_i wbl15 wblb15 VDD_COL VSS zapsram8_write_driver
xwrite_r VSS wde_i wbl_r wblb_r VDD_COL VSS zapsram8_write_driver
.ends zapsram8_core
