* ------------------------------------------------------------------
* controller.sp: controller delays and charge per access
* ------------------------------------------------------------------
* Included after the corner's models and the block netlists.

.csparam vdd = {vdd}

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vddio vddio 0 {vdd}
vctrl vctrl 0 {vdd}
vcore vcore 0 {vdd}

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
* Reset until 3 ns. A write at 10 ns, a read at 20 ns, a second read at
* 30 ns and a deselected cycle at 40 ns, with inputs moving 2 ns after
* each rising edge. done and idle stand in for the core through kit
* buffers. idle falls 1.5 ns into each access, after the enables, because
* an early fall would end precharge through the idle term of pre_n's gate
* rather than through the read flop, which is the macro's path. The first
* read's done comes after CLK has fallen, as at ss with a short high
* phase, so that sense enable is timed whichever clock phase raises it.
vin_clk   in_clk   0 pwl(0 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 20n 0 20.1n {vdd} 24n {vdd} 24.1n 0
+                        30n 0 30.1n {vdd} 34n {vdd} 34.1n 0 40n 0 40.1n {vdd} 44n {vdd} 44.1n 0)
vin_cen   in_cen   0 pwl(0 {vdd} 5n {vdd} 5.1n 0 32n 0 32.1n {vdd})
vin_wen   in_wen   0 pwl(0 {vdd} 5n {vdd} 5.1n 0 12n 0 12.1n {vdd})
vin_rst_n in_rst_n 0 pwl(0 0 3n 0 3.1n {vdd})
vin_done  in_done  0 pwl(0 0 12n 0 12.1n {vdd} 13n {vdd} 13.1n 0 25n 0 25.1n {vdd} 26n {vdd} 26.1n 0
+                        32.5n 0 32.6n {vdd} 33.5n {vdd} 33.6n 0)
vin_idle  in_idle  0 pwl(0 {vdd} 11.5n {vdd} 11.6n 0 13.5n 0 13.6n {vdd} 21.5n {vdd} 21.6n 0 26.5n 0 26.6n {vdd}
+                        31.5n {vdd} 31.6n 0 34n 0 34.1n {vdd})
xbuffer_clk   in_clk   0 0 vddio vddio clk   sky130_fd_sc_hd__buf_2
xbuffer_cen   in_cen   0 0 vddio vddio cen   sky130_fd_sc_hd__buf_2
xbuffer_wen   in_wen   0 0 vddio vddio wen   sky130_fd_sc_hd__buf_2
xbuffer_rst_n in_rst_n 0 0 vddio vddio rst_n sky130_fd_sc_hd__buf_2
xbuffer_done  in_done  0 0 vddio vddio done  sky130_fd_sc_hd__buf_2
xbuffer_idle  in_idle  0 0 vddio vddio idle  sky130_fd_sc_hd__buf_2
cclk   clk   0 10f
ccen   cen   0 10f
cwen   wen   0 10f
crst_n rst_n 0 10f

* ------------------------------------------------------------------
* Controller and its load
* ------------------------------------------------------------------
* core_ctrl's inputs load the controller's outputs, as in the macro.
xcontroller clk cen wen rst_n 0 0 0 0 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ vctrl 0 zapsram8_ctrl
xload pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 detect 0 pre_n_i park_i rwl_en_i sae_i
+ wwl_en_i wde_i a0 a1 a2 a3 rwl_r done_load idle_load vcore 0 zapsram8_core_ctrl
xdetect 0 detect vcore 0 zapsram8_replica_sense

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.02n 50n
.save v(clk) v(done) v(pre_n) v(rwl_en) v(sae) v(wwl_en) v(wde) i(vctrl)

.control
  run
  let half = vdd / 2
  meas tran clk_write    when v(clk)=half rise=1 from=9n to=11n
  meas tran wwl_en_up    when v(wwl_en)=half rise=1 from=9n to=12n
  meas tran wde_up       when v(wde)=half rise=1 from=9n to=12n
  meas tran done_write   when v(done)=half rise=1 from=11n to=13n
  meas tran wwl_en_down  when v(wwl_en)=half fall=1 from=11n to=14n
  meas tran clk_read     when v(clk)=half rise=1 from=19n to=21n
  meas tran rwl_en_up    when v(rwl_en)=half rise=1 from=19n to=22n
  meas tran sae_up       when v(sae)=half rise=1 from=19n to=25.5n
  meas tran pre_n_up     when v(pre_n)=half rise=1 from=19n to=22n
  meas tran done_read    when v(done)=half rise=1 from=24.5n to=26n
  meas tran rwl_en_down  when v(rwl_en)=half fall=1 from=24.5n to=27n
  meas tran sae_down     when v(sae)=half fall=1 from=24.5n to=27n
  let ctrl_read_ns   = (rwl_en_up - clk_read) * 1e9
  let ctrl_sense_ns  = (sae_up - clk_read) * 1e9
  let ctrl_pre_ns    = (pre_n_up - clk_read) * 1e9
  let ctrl_clear_ns  = (rwl_en_down - done_read) * 1e9
  let ctrl_sense_clear_ns = (sae_down - done_read) * 1e9
  let ctrl_write_ns  = (wwl_en_up - clk_write) * 1e9
  let ctrl_wde_ns    = (wde_up - clk_write) * 1e9
  let ctrl_write_clear_ns = (wwl_en_down - done_write) * 1e9

  * charge per cycle
  meas tran q_write integ i(vctrl) from=10n to=20n
  meas tran q_read  integ i(vctrl) from=20n to=30n
  meas tran q_idle  integ i(vctrl) from=40n to=50n
  let charge_ctrl_read_pc  = -q_read * 1e12
  let charge_ctrl_write_pc = -q_write * 1e12
  let charge_ctrl_idle_pc  = -q_idle * 1e12

  echo "figures"
  print ctrl_read_ns ctrl_sense_ns ctrl_pre_ns ctrl_clear_ns ctrl_sense_clear_ns
  print ctrl_write_ns ctrl_wde_ns ctrl_write_clear_ns
  print charge_ctrl_read_pc charge_ctrl_write_pc charge_ctrl_idle_pc
.endc
