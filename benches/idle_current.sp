* ------------------------------------------------------------------
* idle_current.sp: macro idle with CEN low and the clock stopped
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/idle_current.spice

.param vdd = 1.8
.param pattern = 2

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
* CEN stays low, so the read bitlines stay precharged and every read
* buffer holding a 1 leaks. The checkerboard is held.
.tran 10n {t_end} uic
