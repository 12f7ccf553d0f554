* ------------------------------------------------------------------
* period_tt.sp: function_period at the tt corner's minimum period
* ------------------------------------------------------------------
.include ../../spice/zapsram8_cells.spice
.include ../../build/stimulus/function_period_tt.spice
.include ../include/function_period_run.spice
