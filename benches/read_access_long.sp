* ------------------------------------------------------------------
* read_access_long.sp: critical read with an 8 ns high phase
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/read_access_long.spice
.include include/read_access_run.spice
