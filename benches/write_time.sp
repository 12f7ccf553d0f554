* ------------------------------------------------------------------
* write_time.sp: writes of 0 and 1 into row 15, column 15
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
* Measures
* ------------------------------------------------------------------
* Each write runs from WWL at 50% to the crossing of Q and QB.
.tran 0.05n {t_end} uic
.meas tran wwl_0    when v(xmacro.xcore.wwl15)={vdd/2} rise=1 td={t_write_0}
.meas tran flip_0   when v(xmacro.xcore.xarray.q15_15)=v(xmacro.xcore.xarray.qb15_15) cross=1 td={t_write_0}
.meas tran wwl_1    when v(xmacro.xcore.wwl15)={vdd/2} rise=1 td={t_write_1}
.meas tran flip_1   when v(xmacro.xcore.xarray.q15_15)=v(xmacro.xcore.xarray.qb15_15) cross=1 td={t_write_1}
.meas tran t_write_0_ns param='(flip_0 - wwl_0) * 1e9'
.meas tran t_write_1_ns param='(flip_1 - wwl_1) * 1e9'
.meas tran t_write_ns   param='max(t_write_0_ns, t_write_1_ns)'
