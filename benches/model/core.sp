* ------------------------------------------------------------------
* core.sp: core delays, bitline loads and charge per access
* ------------------------------------------------------------------
* Included after the corner's models and the block netlists, with
* v_trip and v_detect given by the trip-point run.

.csparam vdd = {vdd}
.csparam v_trip = {v_trip}
.csparam v_detect = {v_detect}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* Each domain has its own source, so that its charge per access is read
* alone. The drivers that stand in for the controller sit on vddio.
vddio vddio 0 {vdd}
vcell vcell 0 {vdd}
vpre  vpre  0 {vdd}
vrow  vrow  0 {vdd}
vcol  vcol  0 {vdd}
vctrl vctrl 0 {vdd}

* ------------------------------------------------------------------
* Controller outputs and data inputs
* ------------------------------------------------------------------
* 0-2 ns precharge, 2-5 ns bitline probe with precharge off, 5-9 ns
* precharge, 10 ns read of ones, 20 ns write of zeros into row 15, 30 ns
* read of zeros. Each access ends at a fixed time here, because no
* controller answers done. Precharge ends 1 ns before the first read and
* 1 ns after the second, so that each read wordline path is timed from
* the enable and from the precharge interlock.
vin_pre_n  in_pre_n  0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd} 17n {vdd} 17.1n 0
+                          31n 0 31.1n {vdd} 37n {vdd} 37.1n 0)
vin_read   in_read   0 pwl(0 0 10n 0 10.1n {vdd} 16n {vdd} 16.1n 0 30n 0 30.1n {vdd} 36n {vdd} 36.1n 0)
vin_write  in_write  0 pwl(0 0 20n 0 20.1n {vdd} 26n {vdd} 26.1n 0)
vin_wde    in_wde    0 pwl(0 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0)
xbuffer_pre_n  in_pre_n  0 0 vddio vddio pre_n  sky130_fd_sc_hd__buf_2
xbuffer_rwl_en in_read   0 0 vddio vddio rwl_en sky130_fd_sc_hd__buf_2
xbuffer_sae    in_read   0 0 vddio vddio sae    sky130_fd_sc_hd__buf_2
xbuffer_wwl_en in_write  0 0 vddio vddio wwl_en sky130_fd_sc_hd__buf_2
xbuffer_wde    in_wde    0 0 vddio vddio wde    sky130_fd_sc_hd__buf_2

* address 15 and data 0 throughout
vhigh vhigh 0 {vdd}

xcore pre_n 0 rwl_en sae wwl_en wde vhigh vhigh vhigh vhigh
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 done idle
+ vcell vpre vrow vcol vctrl 0 zapsram8_core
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

* ------------------------------------------------------------------
* Bitline probe
* ------------------------------------------------------------------
* A known current drawn from column 0 and the replica bitline while both
* float gives each one's capacitance over the swing to its trip point.
iprobe     xcore.rbl0  0 pwl(0 0 2.5n 0 2.51n {i_probe} 4.5n {i_probe} 4.51n 0)
iprobe_r   xcore.rbl_r 0 pwl(0 0 2.5n 0 2.51n {i_probe} 4.5n {i_probe} 4.51n 0)

* ------------------------------------------------------------------
* Stored data
* ------------------------------------------------------------------
* Every row holds ones. Each output latch holds 0, so that the read of
* ones toggles every Q, as the read energy bench's word does.
.include cells_ones.spice
* The column slices are extracted, and the extraction names a net inside
* a sense stage by the stage and the net joined with an underscore.
.ic v(xcore.xcolumns.xsense0_master)=0 v(xcore.xcolumns.xsense0_master_b)={vdd} v(xcore.xcolumns.xsense0_slave)=0 v(xcore.xcolumns.xsense0_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense1_master)=0 v(xcore.xcolumns.xsense1_master_b)={vdd} v(xcore.xcolumns.xsense1_slave)=0 v(xcore.xcolumns.xsense1_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense2_master)=0 v(xcore.xcolumns.xsense2_master_b)={vdd} v(xcore.xcolumns.xsense2_slave)=0 v(xcore.xcolumns.xsense2_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense3_master)=0 v(xcore.xcolumns.xsense3_master_b)={vdd} v(xcore.xcolumns.xsense3_slave)=0 v(xcore.xcolumns.xsense3_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense4_master)=0 v(xcore.xcolumns.xsense4_master_b)={vdd} v(xcore.xcolumns.xsense4_slave)=0 v(xcore.xcolumns.xsense4_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense5_master)=0 v(xcore.xcolumns.xsense5_master_b)={vdd} v(xcore.xcolumns.xsense5_slave)=0 v(xcore.xcolumns.xsense5_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense6_master)=0 v(xcore.xcolumns.xsense6_master_b)={vdd} v(xcore.xcolumns.xsense6_slave)=0 v(xcore.xcolumns.xsense6_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense7_master)=0 v(xcore.xcolumns.xsense7_master_b)={vdd} v(xcore.xcolumns.xsense7_slave)=0 v(xcore.xcolumns.xsense7_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense8_master)=0 v(xcore.xcolumns.xsense8_master_b)={vdd} v(xcore.xcolumns.xsense8_slave)=0 v(xcore.xcolumns.xsense8_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense9_master)=0 v(xcore.xcolumns.xsense9_master_b)={vdd} v(xcore.xcolumns.xsense9_slave)=0 v(xcore.xcolumns.xsense9_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense10_master)=0 v(xcore.xcolumns.xsense10_master_b)={vdd} v(xcore.xcolumns.xsense10_slave)=0 v(xcore.xcolumns.xsense10_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense11_master)=0 v(xcore.xcolumns.xsense11_master_b)={vdd} v(xcore.xcolumns.xsense11_slave)=0 v(xcore.xcolumns.xsense11_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense12_master)=0 v(xcore.xcolumns.xsense12_master_b)={vdd} v(xcore.xcolumns.xsense12_slave)=0 v(xcore.xcolumns.xsense12_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense13_master)=0 v(xcore.xcolumns.xsense13_master_b)={vdd} v(xcore.xcolumns.xsense13_slave)=0 v(xcore.xcolumns.xsense13_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense14_master)=0 v(xcore.xcolumns.xsense14_master_b)={vdd} v(xcore.xcolumns.xsense14_slave)=0 v(xcore.xcolumns.xsense14_slave_b)={vdd}
.ic v(xcore.xcolumns.xsense15_master)=0 v(xcore.xcolumns.xsense15_master_b)={vdd} v(xcore.xcolumns.xsense15_slave)=0 v(xcore.xcolumns.xsense15_slave_b)={vdd}

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.05n 40n uic
.save v(pre_n) v(rwl_en) v(sae) v(wwl_en) v(done) v(idle) v(q15)
+ v(xcore.rbl0) v(xcore.rbl15) v(xcore.rbl_r) v(xcore.rwl15) v(xcore.rwl_r) v(xcore.wwl15)
+ v(xcore.sae_i) v(xcore.xcolumns.xsense15_so) v(xcore.xarray.qb15_15)
+ i(vcell) i(vpre) i(vrow) i(vcol) i(vctrl)

.control
  run
  let half = vdd / 2

  * bitline probe
  meas tran t_probe_column  when v(xcore.rbl0)=v_trip fall=1 from=2.5n to=5n
  meas tran t_probe_replica when v(xcore.rbl_r)=v_detect fall=1 from=2.5n to=5n
  meas tran t_precharge_end when v(xcore.rbl0)=0.9*vdd rise=1 from=5n to=10n
  let probe_column_ns  = (t_probe_column - 2.5n) * 1e9
  let probe_replica_ns = (t_probe_replica - 2.5n) * 1e9
  let precharge_ns     = (t_precharge_end - 5.05n) * 1e9

  * read of ones
  meas tran rwl_en_up    when v(rwl_en)=half rise=1 from=9n to=12n
  meas tran sae_up       when v(sae)=half rise=1 from=9n to=12n
  meas tran rwl_up       when v(xcore.rwl15)=half rise=1 from=10n to=16n
  meas tran rwl_r_up     when v(xcore.rwl_r)=half rise=1 from=10n to=16n
  meas tran rbl_trip     when v(xcore.rbl15)=v_trip fall=1 from=10n to=16n
  meas tran so_up        when v(xcore.xcolumns.xsense15_so)=half rise=1 from=10n to=16n
  meas tran rbl_r_trip   when v(xcore.rbl_r)=v_detect fall=1 from=10n to=16n
  meas tran done_up      when v(done)=half rise=1 from=10n to=16n
  meas tran sae_i_up     when v(xcore.sae_i)=half rise=1 from=10n to=16n
  meas tran sae_i_down   when v(xcore.sae_i)=half fall=1 from=10n to=16n
  meas tran q_up         when v(q15)=0.9*vdd rise=1 from=10n to=18n
  meas tran idle_down    when v(idle)=half fall=1 from=10n to=16n
  meas tran rwl_en_down  when v(rwl_en)=half fall=1 from=15n to=18n
  meas tran rwl_down     when v(xcore.rwl15)=half fall=1 from=16n to=20n
  meas tran done_down    when v(done)=half fall=1 from=16n to=20n
  meas tran idle_up      when v(idle)=half rise=1 from=16n to=20n
  let read_wordline_ns    = (rwl_up - rwl_en_up) * 1e9
  let replica_wordline_ns = (rwl_r_up - rwl_en_up) * 1e9
  let sense_inverter_ns   = (so_up - rbl_trip) * 1e9
  let detector_ns         = (done_up - rbl_r_trip) * 1e9
  let done_to_sense_ns    = (sae_i_down - done_up) * 1e9
  let sense_enable_ns     = (sae_i_up - sae_up) * 1e9
  let latch_rise_ns       = (q_up - sae_i_down) * 1e9
  let idle_fall_ns        = (idle_down - rwl_en_up) * 1e9
  let wordline_fall_ns    = (rwl_down - rwl_en_down) * 1e9
  let done_fall_ns        = (done_down - rwl_en_down) * 1e9
  let idle_rise_read_ns   = (idle_up - rwl_en_down) * 1e9
  let bitline_read_ns     = (rbl_trip - rwl_up) * 1e9
  let replica_bitline_ns  = (rbl_r_trip - rwl_r_up) * 1e9

  * write of zeros
  meas tran wwl_en_up    when v(wwl_en)=half rise=1 from=19n to=22n
  meas tran wwl_up       when v(xcore.wwl15)=half rise=1 from=20n to=26n
  meas tran flip         when v(xcore.xarray.qb15_15)=half rise=1 from=20n to=26n
  meas tran wdone_up     when v(done)=half rise=1 from=20n to=26n
  meas tran wwl_en_down  when v(wwl_en)=half fall=1 from=25n to=28n
  meas tran wdone_down   when v(done)=half fall=1 from=26n to=30n
  meas tran widle_up     when v(idle)=half rise=1 from=26n to=30n
  let write_wordline_ns   = (wwl_up - wwl_en_up) * 1e9
  let write_ns            = (flip - wwl_up) * 1e9
  let write_done_ns       = (wdone_up - wwl_en_up) * 1e9
  let write_done_fall_ns  = (wdone_down - wwl_en_down) * 1e9
  let idle_rise_write_ns  = (widle_up - wwl_en_down) * 1e9

  * read of zeros, wordlines waiting for precharge to end
  meas tran pre_n_up0    when v(pre_n)=half rise=1 from=30n to=33n
  meas tran rwl_up0      when v(xcore.rwl15)=half rise=1 from=30n to=36n
  meas tran rwl_r_up0    when v(xcore.rwl_r)=half rise=1 from=30n to=36n
  let precharge_wordline_ns = (rwl_up0 - pre_n_up0) * 1e9
  let precharge_replica_ns  = (rwl_r_up0 - pre_n_up0) * 1e9
  meas tran sae_i_down0  when v(xcore.sae_i)=half fall=1 from=30n to=36n
  meas tran q_down       when v(q15)=0.1*vdd fall=1 from=30n to=38n
  let latch_fall_ns       = (q_down - sae_i_down0) * 1e9

  * charge per cycle, read of ones 10-20 ns, write 20-30 ns, read of zeros 30-40 ns
  let supply = -(i(vcell) + i(vpre) + i(vrow) + i(vcol) + i(vctrl))
  meas tran q_read_ones  integ supply from=10n to=20n
  meas tran q_write      integ supply from=20n to=30n
  meas tran q_read_zeros integ supply from=30n to=40n
  let charge_read_ones_pc  = q_read_ones * 1e12
  let charge_write_pc      = q_write * 1e12
  let charge_read_zeros_pc = q_read_zeros * 1e12

  echo "figures"
  print probe_column_ns probe_replica_ns precharge_ns
  print read_wordline_ns replica_wordline_ns sense_inverter_ns detector_ns done_to_sense_ns
  print sense_enable_ns latch_rise_ns latch_fall_ns idle_fall_ns wordline_fall_ns done_fall_ns
  print idle_rise_read_ns bitline_read_ns replica_bitline_ns
  print precharge_wordline_ns precharge_replica_ns
  print write_wordline_ns write_ns write_done_ns write_done_fall_ns idle_rise_write_ns
  print charge_read_ones_pc charge_write_pc charge_read_zeros_pc
.endc
