* ------------------------------------------------------------------
* period_ff.sp: function_period at the ff corner's minimum period
* ------------------------------------------------------------------
.include ../../spice/zapsram8_cells.spice
.include ../../build/stimulus/function_period_ff.spice
.include ../include/function_period_run.spice
