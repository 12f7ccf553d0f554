* ------------------------------------------------------------------
* write_time.sp: writes of 0, 1 and unchanged 1 into row 15, column 15
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/write_time.spice
.include include/macro_io.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.02n {t_end} uic
.save v(vdd) v(xmacro.xcore.wwl15) v(xmacro.xcore.xarray.q15_15) v(xmacro.xcore.xarray.qb15_15)

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* Each write runs from WWL at 50% to the rising storage node at 50%. A
* cell that dips towards Q = QB = 0 on the way gives a false flip where
* Q and QB cross, so the rising node is timed. The write of unchanged
* data must keep its high node above 80% of VDD, or no figure is given.
.csparam supply = {vdd}

.control
  run
  meas tran wwl_0      when v(xmacro.xcore.wwl15)=$&supply/2 rise=1 td=$&t_write_0
  meas tran node_0     when v(xmacro.xcore.xarray.qb15_15)=$&supply/2 rise=1 td=$&t_write_0
  meas tran wwl_1      when v(xmacro.xcore.wwl15)=$&supply/2 rise=1 td=$&t_write_1
  meas tran node_1     when v(xmacro.xcore.xarray.q15_15)=$&supply/2 rise=1 td=$&t_write_1
  meas tran q_same_min min v(xmacro.xcore.xarray.q15_15) from=$&t_write_same to=$&t_write_same_end
  let t_write_0_ns    = (node_0 - wwl_0) * 1e9
  let t_write_1_ns    = (node_1 - wwl_1) * 1e9
  let same_high_share = q_same_min / supply
  print t_write_0_ns t_write_1_ns same_high_share
  if same_high_share > 0.8
    if t_write_0_ns > t_write_1_ns
      let t_write_ns = t_write_0_ns
    else
      let t_write_ns = t_write_1_ns
    end
    print t_write_ns
  else
    echo "write_time.sp: the unchanged write took its high node below 80% of VDD, so no t_write_ns"
  end
.endc
