* ------------------------------------------------------------------
* read_energy.sp: read of a word that discharges every bitline
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/read_energy.spice
.include include/macro_io.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* The input buffers sit on vddio, so the macro's supply carries the
* decoder, control, bitlines, sense stages and Q outputs alone.
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* Energy runs from the read's rising edge to the next one, so it
* includes the precharge that restores the bitlines.
.tran 0.05n {t_end} uic
.meas tran charge    integ i(vdd) from={t_read} to={t_read + 10n}
.meas tran q_word    find v(q0) at={t_read + 9.5n}
.meas tran e_read_pj param='-charge * vdd * 1e12'
