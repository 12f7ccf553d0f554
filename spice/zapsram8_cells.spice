* ------------------------------------------------------------------
* zapsram8_cells.spice: every netlist of the macro, for benches
* ------------------------------------------------------------------
* leaf blocks, netlisted from their schematics
.include ../build/spice/zapsram8_bitcell.spice
.include ../build/spice/zapsram8_precharge.spice
.include ../build/spice/zapsram8_decoder.spice
.include ../build/spice/zapsram8_wl_driver.spice
.include ../build/spice/zapsram8_predecoder.spice
.include ../build/spice/zapsram8_row.spice
.include ../build/spice/zapsram8_sense.spice
.include ../build/spice/zapsram8_replica_sense.spice
.include ../build/spice/zapsram8_write_driver.spice
.include ../build/spice/zapsram8_core_ctrl.spice

* synthesised controller
.include ../build/spice/zapsram8_ctrl.spice

* levels above the blocks
.include zapsram8_rows.spice
.include zapsram8_columns.spice
.include zapsram8_array.spice
.include zapsram8_core.spice
.include zapsram8.spice
