* ------------------------------------------------------------------
* period_ss.sp: function_period at the ss corner's minimum period
* ------------------------------------------------------------------
.include ../../spice/zapsram8_cells.spice
.include ../../build/stimulus/function_period_ss.spice
.include ../include/function_period_run.spice
