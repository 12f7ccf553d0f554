* ------------------------------------------------------------------
* standby_leakage.sp: macro standby current, block by block
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/standby_leakage.spice

.param vdd = 1.8
.param pattern = 0

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
vddio vddio 0 {vdd}
xbuffer_clk   in_clk   0 0 vddio vddio clk   sky130_fd_sc_hd__buf_2
xbuffer_cen   in_cen   0 0 vddio vddio cen   sky130_fd_sc_hd__buf_2
xbuffer_wen   in_wen   0 0 vddio vddio wen   sky130_fd_sc_hd__buf_2
xbuffer_rst_n in_rst_n 0 0 vddio vddio rst_n sky130_fd_sc_hd__buf_2
xbuffer_zero  in_zero  0 0 vddio vddio zero  sky130_fd_sc_hd__buf_2
cload_clk     clk      0 10f
cload_cen     cen      0 10f
cload_wen     wen      0 10f
cload_rst_n   rst_n    0 10f
cload_zero    zero     0 10f

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
* Idle current comes from a transient, since a failed operating point
* falls back to one silently and can leave latches unsettled. Each data
* pattern (all zeros, all ones, checkerboard) is its own run, and every
* run prints i_leak_ua, so each is held to the limit.
.tran 10n {t_end} uic

.control
  foreach pattern 0 1 2
    alterparam pattern = $pattern
    reset
    run
  end
  quit
.endc
