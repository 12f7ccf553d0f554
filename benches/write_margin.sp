* ------------------------------------------------------------------
* write_margin.sp: cell flip against the write replica delay
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------
* WWL_EN and WDE rise together at 5 ns, as the controller raises them.
* core_ctrl holds the write wordline until the replica write driver has
* driven its pair, and raises done after the write replica delay.
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}
vin_write  in_write 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
vin_one    in_one   0 {vdd}
xbuffer_wwl_en in_write 0 0 vddio vddio wwl_en sky130_fd_sc_hd__buf_2
xbuffer_wde    in_write 0 0 vddio vddio wde    sky130_fd_sc_hd__buf_2
xbuffer_one    in_one   0 0 vddio vddio one    sky130_fd_sc_hd__buf_2
cload_wwl_en wwl_en 0 10f
cload_wde    wde    0 10f

* ------------------------------------------------------------------
* Core control and the write wordline of row 15
* ------------------------------------------------------------------
xcontrol vdd 0 0 0 wwl_en wde 0 0 0 0 detect wblb_r pre_n_i park_i rwl_en_i sae_i wwl_en_i wde_i a0 a1 a2 a3
+ rwl_r done idle vdd 0 zapsram8_core_ctrl
cwwl_en_i wwl_en_i 0 15f
cwde_i    wde_i    0 15f
xrow15 vdd 0 wwl_en_i rwl15 wwl15 vdd 0 zapsram8_wl_driver

* The replica column's sense, on a replica bitline that stays precharged
* through a write
xdetect vdd detect vdd 0 zapsram8_replica_sense

* Fourteen data columns that are not drawn here load the write wordline
* with their access gates, about 1 fF each, beside the 14 fF of wire
* that the drawn array's extraction gives a write wordline.
cwwl15 wwl15 0 42f

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
* Column one writes 1 over a stored 0, column zero writes 0 over a
* stored 1. Each bitline carries fifteen idle cells, the replica row's
* cell and the wire extracted from the drawn array, 13 fF on WBL and
* 15 fF on WBLB.
.subckt data_column D WDE WWL15 VDD VSS
xwrite D WDE wbl wblb VDD VSS zapsram8_write_driver
xr0  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr1  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr2  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr3  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr4  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr5  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr6  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr7  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr8  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr9  VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr10 VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr11 VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr12 VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr13 VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr14 VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
xr15 WWL15 VSS wbl wblb VSS q qb VDD VSS zapsram8_bitcell
xreplica_row VSS VSS wbl wblb VSS VSS VDD VDD VSS zapsram8_bitcell
cwbl  wbl  VSS 13f
cwblb wblb VSS 15f
.ends data_column

xone  one wde_i wwl15 vdd 0 data_column
xzero 0   wde_i wwl15 vdd 0 data_column

* Replica column: its write driver with D low, its dummies and the
* active replica cell, whose storage is tied.
xwrite_r 0 wde_i wbl_r wblb_r vdd 0 zapsram8_write_driver
xdummy0  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy1  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy2  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy3  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy4  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy5  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy6  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy7  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy8  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy9  0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy10 0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy11 0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy12 0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy13 0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy14 0     0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xdummy15 wwl15 0 wbl_r wblb_r 0 0 vdd vdd 0 zapsram8_bitcell
xreplica 0     0 wbl_r wblb_r 0 vdd 0 vdd 0 zapsram8_bitcell
cwbl_r   wbl_r  0 13f
cwblb_r  wblb_r 0 15f

* ------------------------------------------------------------------
* Cell states
* ------------------------------------------------------------------
.ic v(xone.q)=0 v(xone.qb)={vdd} v(xzero.q)={vdd} v(xzero.qb)=0

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
* Each flip is timed at the rising storage node's 50% point, and the
* margin runs from the later flip to done.
.tran 0.01n 12n uic
.save v(done) v(wwl15) v(xone.q) v(xzero.qb) v(wblb_r)
.meas tran wwl_rise     when v(wwl15)={vdd/2} rise=1 td=5n
.meas tran flip_one     when v(xone.q)={vdd/2} rise=1 td=5n
.meas tran flip_zero    when v(xzero.qb)={vdd/2} rise=1 td=5n
.meas tran done_rise    when v(done)={vdd/2} rise=1 td=5n
.meas tran flip_late    param='max(flip_one, flip_zero)'
.meas tran t_write_ns          param='(flip_late - wwl_rise) * 1e9'
.meas tran margin_flip_to_done_ns param='(done_rise - flip_late) * 1e9'
.meas tran delay_over_write    param='(done_rise - wwl_rise) / (flip_late - wwl_rise)'
