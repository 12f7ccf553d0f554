* ------------------------------------------------------------------
* read_access_run.spice: macro, supplies and waves for the read benches
* ------------------------------------------------------------------
.include macro_io.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.05n {t_end} uic
.save v(clk) v(q15) v(xmacro.rwl_en) v(xmacro.xcore.rwl15) v(xmacro.xcore.rbl15) v(xmacro.xcore.sae_i)

.control
  run
  set wr_singlescale
  set wr_vecnames
  wrdata access.txt v(clk) v(q15) v(xmacro.rwl_en) v(xmacro.xcore.rwl15) v(xmacro.xcore.rbl15) v(xmacro.xcore.sae_i)
.endc
