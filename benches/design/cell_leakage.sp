* ------------------------------------------------------------------
* cell_leakage.sp: one bitcell's standby current at ff, both data
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../build/spice/zapsram8_bitcell.spice
.temp 85
.param vdd = 1.98

* ------------------------------------------------------------------
* Cells in standby
* ------------------------------------------------------------------
* Wordlines low, write bitlines at VSS and the read bitline parked, each
* cell on a supply source of its own.
vdd_zero vdd_zero 0 {vdd}
vdd_one  vdd_one  0 {vdd}
xzero 0 0 0 0 0 q_zero qb_zero vdd_zero 0 zapsram8_bitcell
xone  0 0 0 0 0 q_one  qb_one  vdd_one  0 zapsram8_bitcell
.ic v(q_zero)=0 v(qb_zero)={vdd} v(q_one)={vdd} v(qb_one)=0

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
.tran 1n 1u uic
.meas tran i_cell_zero_na avg par('-i(vdd_zero) * 1e9') from=900n to=1u
.meas tran i_cell_one_na  avg par('-i(vdd_one) * 1e9')  from=900n to=1u
.end
