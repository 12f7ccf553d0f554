* ------------------------------------------------------------------
* read_access.sp: critical read of row 15, column 15
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/read_access.spice
.include include/read_access_run.spice
