* ------------------------------------------------------------------
* period_fs.sp: function_period at the fs corner's minimum period
* ------------------------------------------------------------------
.include ../../spice/zapsram8_cells.spice
.include ../../build/stimulus/function_period_fs.spice
.include ../include/function_period_run.spice
