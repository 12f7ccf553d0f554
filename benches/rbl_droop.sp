* ------------------------------------------------------------------
* rbl_droop.sp: read of a 0 under fifteen leaking rows
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include ../build/stimulus/rbl_droop.spice
.include include/macro_io.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* The sense instant is the fall of sae through 50% at the output
* latches. Droop runs from the bitline's highest level after precharge
* ends, which the precharge gate's rise couples a little above VDD, to
* its level at the sense instant, which the replica read sets whatever
* the clock's high phase.
.tran 0.05n {t_end} uic
.meas tran t_sense     when v(xmacro.xcore.sae_i)={vdd/2} fall=1 td={t_read}
.meas tran v_start     max v(xmacro.xcore.rbl15) from={t_read} to={t_read + 4n}
.meas tran v_sense     find v(xmacro.xcore.rbl15) when v(xmacro.xcore.sae_i)={vdd/2} fall=1 td={t_read}
.meas tran q15_after   find v(q15) at={t_read + 9.5n}
.meas tran droop_pct   param='(v_start - v_sense) / vdd * 100'
.meas tran sense_after_clock_ns param='(t_sense - t_read) * 1e9'
.meas tran droop_rate_mv_per_ns param='(v_start - v_sense) / (t_sense - t_read) * 1e-6'
