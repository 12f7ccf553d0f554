* ------------------------------------------------------------------
* interlocks.sp: margins of the access orderings, controller to array edge
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/interlocks.spice
.include include/inputs.spice
.include include/core_loads.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Controller and core control
* ------------------------------------------------------------------
* The slices carry the row, column and detect spines. Precharge, park
* and the address run through the corner, which is not drawn, so they
* keep their estimated loads.
xctrl clk cen wen rst_n a0 a1 a2 a3 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ vdd 0 zapsram8_ctrl
xcontrol pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 detect wblb_r pre_n_i park_i rwl_en_i
+ sae_i wwl_en_i wde_i ra0 ra1 ra2 ra3 rwl_r done idle vdd 0 zapsram8_core_ctrl
cpre_n_i  pre_n_i  0 15f
cpark_i   park_i   0 15f
cra0      ra0      0 15f
cra1      ra1      0 15f
cra2      ra2      0 15f
cra3      ra3      0 15f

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
