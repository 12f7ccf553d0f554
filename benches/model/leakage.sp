* ------------------------------------------------------------------
* leakage.sp: standby current of each block alone
* ------------------------------------------------------------------
* Included after the corner's models and the block netlists. Every block
* sits in the macro's standby state on its own supply: clock stopped
* low, CEN high, wordlines low and read bitlines parked at VSS.

.csparam vdd = {vdd}

vddio vddio 0 {vdd}
vhigh vhigh 0 {vdd}

* ------------------------------------------------------------------
* Array blocks
* ------------------------------------------------------------------
vcell_one  vcell_one  0 {vdd}
vcell_zero vcell_zero 0 {vdd}
vpre       vpre       0 {vdd}
xcell_one  0 0 0 0 0 q_one  qb_one  vcell_one  0 zapsram8_bitcell
xcell_zero 0 0 0 0 0 q_zero qb_zero vcell_zero 0 zapsram8_bitcell
xprecharge vhigh vhigh rbl_parked vpre 0 zapsram8_precharge
crbl_parked rbl_parked 0 25f
.ic v(q_one)={vdd} v(qb_one)=0 v(q_zero)=0 v(qb_zero)={vdd}

* ------------------------------------------------------------------
* Periphery
* ------------------------------------------------------------------
* One wordline driver of the selected row and one of the fifteen others,
* since the decoder's address stays latched in standby.
vsense     vsense     0 {vdd}
vwrite     vwrite     0 {vdd}
vrow_on    vrow_on    0 {vdd}
vrow_off   vrow_off   0 {vdd}
vdecoder   vdecoder   0 {vdd}
vcore_ctrl vcore_ctrl 0 {vdd}
xsense     0 0 q_sense vsense 0 zapsram8_sense
cq_sense   q_sense 0 10f
xwrite     0 0 wbl wblb vwrite 0 zapsram8_write_driver
xrow_on    vhigh 0 0 rwl_on wwl_on vrow_on 0 zapsram8_wl_driver
xrow_off   0 0 0 rwl_off wwl_off vrow_off 0 zapsram8_wl_driver
xdecoder   0 0 0 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ vdecoder 0 zapsram8_decoder
xcore_ctrl vhigh vhigh 0 0 0 0 0 0 0 0 detect 0 pre_n_i park_i rwl_en_i sae_i wwl_en_i wde_i a0 a1 a2 a3
+ rwl_r done_core idle_core vcore_ctrl 0 zapsram8_core_ctrl
xdetect    0 detect vcore_ctrl 0 zapsram8_replica_sense

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------
* Reset, then deselected with the clock stopped low.
vctrl     vctrl     0 {vdd}
vin_rst_n in_rst_n  0 pwl(0 0 20n 0 20.1n {vdd})
xbuffer_rst_n in_rst_n 0 0 vddio vddio rst_n sky130_fd_sc_hd__buf_2
xcontroller 0 vhigh vhigh rst_n 0 0 0 0 0 vhigh pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ vctrl 0 zapsram8_ctrl

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.1n 400n
.save i(vcell_one) i(vcell_zero) i(vpre) i(vsense) i(vwrite) i(vrow_on) i(vrow_off) i(vdecoder)
+ i(vcore_ctrl) i(vctrl)

.control
  run
  meas tran cell_one   avg i(vcell_one)  from=300n to=400n
  meas tran cell_zero  avg i(vcell_zero) from=300n to=400n
  meas tran precharge  avg i(vpre)       from=300n to=400n
  meas tran sense      avg i(vsense)     from=300n to=400n
  meas tran write      avg i(vwrite)     from=300n to=400n
  meas tran row_on     avg i(vrow_on)    from=300n to=400n
  meas tran row_off    avg i(vrow_off)   from=300n to=400n
  meas tran decoder    avg i(vdecoder)   from=300n to=400n
  meas tran core_ctrl  avg i(vcore_ctrl) from=300n to=400n
  meas tran controller avg i(vctrl)      from=300n to=400n
  let leak_cell_one_na   = -cell_one * 1e9
  let leak_cell_zero_na  = -cell_zero * 1e9
  let leak_precharge_na  = -precharge * 1e9
  let leak_sense_na      = -sense * 1e9
  let leak_write_na      = -write * 1e9
  let leak_row_on_na     = -row_on * 1e9
  let leak_row_off_na    = -row_off * 1e9
  let leak_decoder_na    = -decoder * 1e9
  let leak_core_ctrl_na  = -core_ctrl * 1e9
  let leak_controller_na = -controller * 1e9
  echo "figures"
  print leak_cell_one_na leak_cell_zero_na leak_precharge_na leak_sense_na leak_write_na
  print leak_row_on_na leak_row_off_na leak_decoder_na leak_core_ctrl_na leak_controller_na
.endc
