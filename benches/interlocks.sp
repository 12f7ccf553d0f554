* ------------------------------------------------------------------
* interlocks.sp: margins of the access orderings, controller to array edge
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/interlocks.spice
.include include/inputs.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Loads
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
* Controller and core control
* ------------------------------------------------------------------
xctrl clk cen wen rst_n a0 a1 a2 a3 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ vdd 0 zapsram8_ctrl
xcontrol pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 detect wblb_r pre_n_i park_i rwl_en_i
+ sae_i wwl_en_i wde_i ra0 ra1 ra2 ra3 rwl_r done idle vdd 0 zapsram8_core_ctrl
xdetect rbl_r detect vdd 0 zapsram8_replica_sense
cdetect   detect   0 15f
cpre_n_i  pre_n_i  0 15f
cpark_i   park_i   0 15f
crwl_en_i rwl_en_i 0 15f
csae_i    sae_i    0 15f
cwwl_en_i wwl_en_i 0 15f
cwde_i    wde_i    0 15f
cra0      ra0      0 15f
cra1      ra1      0 15f
cra2      ra2      0 15f
cra3      ra3      0 15f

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

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.05n {t_end} uic
.save v(clk) v(idle) v(done) v(pre_n_i) v(park_i) v(rwl15) v(wwl15) v(rwl0) v(wwl0) v(xcontrol.wwl_r)
+ v(rwl_r) v(wde_i) v(wblb_r) v(ra0) v(sae_i)
.csparam supply = {vdd}

* ------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------
* Every margin is in ns and must be positive, or in mV above its bound.
* Each names the ordering of the access sequence that it shows.
.control
  run
  let high = 0.9 * supply
  let half = 0.5 * supply
  let low  = 0.1 * supply

  * precharge off at the far end before the read wordline
  meas tran pre_off      when v(pre_n_i)=$&high rise=1 td=$&t_read
  meas tran rwl_on       when v(rwl15)=$&low rise=1 td=$&t_read
  let margin_read_wordline_ns = (rwl_on - pre_off) * 1e9

  * precharge restarts only after idle
  meas tran idle_read    when v(idle)=$&half rise=1 td=$&t_read
  meas tran pre_on       when v(pre_n_i)=$&high fall=1 td=$&t_read
  let margin_precharge_after_idle_ns = (pre_on - idle_read) * 1e9

  * far write driver before the write wordline
  meas tran wblb_ready   when v(wblb_r)=$&high rise=1 td=$&t_write
  meas tran wwl_on       when v(wwl15)=$&low rise=1 td=$&t_write
  let margin_write_wordline_ns = (wwl_on - wblb_ready) * 1e9

  * write bitlines held until every write wordline is low
  meas tran wwl_off      when v(wwl15)=$&low fall=1 td=$&t_write
  meas tran replica_off  when v(xcontrol.wwl_r)=$&low fall=1 td=$&t_write
  meas tran wde_off      when v(wde_i)=$&high fall=1 td=$&t_write
  let wordlines_off = (wwl_off + replica_off + abs(wwl_off - replica_off)) / 2
  let margin_bitline_release_ns = (wde_off - wordlines_off) * 1e9

  * park only after idle, after the read that runs past the falling edge
  meas tran idle_past    when v(idle)=$&half rise=1 td=$&t_read_past_fall
  meas tran park_on      when v(park_i)=$&low rise=1 td=$&t_read_past_fall
  let margin_park_after_idle_ns = (park_on - idle_past) * 1e9

  * park and precharge never overlap, entering and leaving the deselected cycle
  meas tran pre_leave    when v(pre_n_i)=$&high rise=1 td=$&t_read_past_fall
  meas tran park_enter   when v(park_i)=$&low rise=1 td=$&t_read_past_fall
  meas tran park_leave   when v(park_i)=$&low fall=1 td=$&t_deselect
  meas tran pre_enter    when v(pre_n_i)=$&high fall=1 td=$&t_deselect
  let enter_gap = park_enter - pre_leave
  let leave_gap = pre_enter - park_leave
  let margin_park_overlap_ns = (enter_gap + leave_gap - abs(enter_gap - leave_gap)) / 2 * 1e9

  * address held while the access runs into the low phase
  meas tran address_move when v(ra0)=$&half fall=1 td=$&t_read_past_fall
  let margin_address_hold_ns = (address_move - idle_past) * 1e9

  * no precharge from the read before the deselected cycle to its own falling
  * edge, starting 0.5 ns after the read has taken PRE_N_I through 90%
  let window_start = pre_leave + 0.5e-9
  let window_end   = t_deselect + 4e-9
  meas tran pre_n_min    min v(pre_n_i) from=$&window_start to=$&window_end
  let margin_deselect_mv = (pre_n_min - high) * 1e3

  * reset in a write leaves row 0's wordlines low
  meas tran wwl0_peak    max v(wwl0) from=$&t_reset_write to=$&t_last
  meas tran rwl0_peak    max v(rwl0) from=$&t_reset_write to=$&t_last
  let row0_peak = (wwl0_peak + rwl0_peak + abs(wwl0_peak - rwl0_peak)) / 2
  let margin_reset_mv = (low - row0_peak) * 1e3

  print margin_read_wordline_ns margin_precharge_after_idle_ns margin_write_wordline_ns
  print margin_bitline_release_ns margin_park_after_idle_ns margin_park_overlap_ns
  print margin_address_hold_ns margin_deselect_mv margin_reset_mv
.endc
