* ------------------------------------------------------------------
* function_full.sp: checkerboard and inverse through all 256 bits
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/function_full.spice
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
* A step of 0.1 ns keeps the 770 ns run near ten minutes.
.tran 0.1n {t_end} uic
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcore.pre_n_i)

.control
  run
  set wr_singlescale
  set wr_vecnames
  wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xmacro.xcore.pre_n_i)
.endc
