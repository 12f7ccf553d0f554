* ------------------------------------------------------------------
* period_sf.sp: function_period at the sf corner's minimum period
* ------------------------------------------------------------------
.include ../../spice/zapsram8_cells.spice
.include ../../build/stimulus/function_period_sf.spice
.include ../include/function_period_run.spice
