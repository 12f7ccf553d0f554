* ------------------------------------------------------------------
* sense_check.sp: sense trip point, register, standby and idle current
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------
* Edit the three lines together: tt 1.8 27, ss 1.5 -40, ff 1.98 85,
* sf 1.5 -40, fs 1.5 85.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.5

.include ../../build/spice/zapsram8_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* Each instance has its own supply so that its standby current is read alone.
VDDONE  VDDONE  0  {vdd}
VDDZERO VDDZERO 0  {vdd}
VDDTRIP VDDTRIP 0  {vdd}
VDDIDLE VDDIDLE 0  {vdd}
VDDL    VDDL    0  {vdd}
VDDWIRE VDDWIRE 0  {vdd}

* ------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------
* SAE is held high so that the header is on, as in a read.
VTRIP   RBL_TRIP 0 0
VENABLE SAE_TRIP 0 {vdd}
Xtrip   RBL_TRIP SAE_TRIP Q_TRIP VDDTRIP 0 zapsram8_sense
Ctrip   Q_TRIP   0 10f

* ------------------------------------------------------------------
* Idle
* ------------------------------------------------------------------
* RBL precharged and SAE low, the macro idle with its clock stopped. The
* instance reads 0 in the four SAE pulses first, because the operating point
* may leave its master latch at mid-rail and nothing else would resolve it.
VHIGH    RBL_IDLE 0 {vdd}
Xsaeidle SAE_IN   0 0 VDDL VDDL SAE_IDLE sky130_fd_sc_hd__buf_2
Xidle    RBL_IDLE SAE_IDLE Q_IDLE VDDIDLE 0 zapsram8_sense
Cidle    Q_IDLE   0 10f

* ------------------------------------------------------------------
* Read cycles through kit buffers
* ------------------------------------------------------------------
* SAE high 10-14, 20-24, 30-34 and 40-44 ns. RBL_ONE is read as 0, 1, 0, 1
* and then parked, with a bitline that falls inside the high phase at
* 21 ns and one that is already low when SAE rises at 40 ns. RBL_ZERO reads
* 0 every cycle, so the two instances stand by with Q high and Q low.
VSAE    SAE_IN  0  PWL(0 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0
+                     20n 0 20.05n {vdd} 24n {vdd} 24.05n 0
+                     30n 0 30.05n {vdd} 34n {vdd} 34.05n 0
+                     40n 0 40.05n {vdd} 44n {vdd} 44.05n 0)
VONE    ONE_IN  0  PWL(0 0 5n 0 5.05n {vdd} 21n {vdd} 21.05n 0 26n 0 26.05n {vdd}
+                     37n {vdd} 37.05n 0)
VZERO   ZERO_IN 0  PWL(0 0 5n 0 5.05n {vdd} 46n {vdd} 46.05n 0)
Xsae    SAE_IN  0 0 VDDL VDDL SAE      sky130_fd_sc_hd__buf_2
Xone    ONE_IN  0 0 VDDL VDDL RBL_ONE  sky130_fd_sc_hd__buf_2
Xzero   ZERO_IN 0 0 VDDL VDDL RBL_ZERO sky130_fd_sc_hd__buf_2
Cone    RBL_ONE  0 8f
Czero   RBL_ZERO 0 8f

Xdut    RBL_ONE  SAE Q_ONE  VDDONE  0 zapsram8_sense
Xref    RBL_ZERO SAE Q_ZERO VDDZERO 0 zapsram8_sense
Cqone   Q_ONE  0 10f
Cqzero  Q_ZERO 0 10f

* The same read into 10 fF and about 6 fF of Q wire to the pin
Xwire   RBL_ONE  SAE Q_WIRE VDDWIRE 0 zapsram8_sense
Cqwire  Q_WIRE 0 16f

* ------------------------------------------------------------------
* Runs and measures
* ------------------------------------------------------------------
* Measures sit in the control block because a deck with both a DC sweep
* and a transient prints the netlist measures of one analysis only.
.control
op
let supply_now = v(vddtrip)
let half_now   = supply_now / 2
set supply = "$&supply_now"
set half   = "$&half_now"
let high_now = 0.9 * supply_now
let low_now  = 0.1 * supply_now
set high   = "$&high_now"
set low    = "$&low_now"

* trip point, RBL at which SO equals RBL with SAE high
dc VTRIP 0 $supply 1m
meas dc v_trip when v(xtrip.so)=v(rbl_trip)
let trip_ratio = v_trip / $supply
print trip_ratio

tran 0.01n 1000n

* Q after each fall of SAE, and its extremes through the next high phase
meas tran q_read_0a   find v(q_one) at=19n
meas tran q_read_1a   find v(q_one) at=29n
meas tran q_read_0b   find v(q_one) at=39n
meas tran q_read_1b   find v(q_one) at=49n
meas tran q_max_high2 max  v(q_one) from=19n to=24n
meas tran q_min_high3 min  v(q_one) from=29n to=34n
meas tran q_max_high4 max  v(q_one) from=36n to=44n
meas tran q_zero_max  max  v(q_zero) from=19n to=1000n

* clock to Q from the fall of SAE at the block's pin
meas tran t_rise trig v(sae) val=$half fall=2 targ v(q_one) val=$half td=20n rise=1
meas tran t_fall trig v(sae) val=$half fall=3 targ v(q_one) val=$half td=30n fall=1
let t_clk_q_rise_ns = t_rise * 1e9
let t_clk_q_fall_ns = t_fall * 1e9
print t_clk_q_rise_ns t_clk_q_fall_ns

* clock to Q within 10% of the rail, into 10 fF and into 16 fF
meas tran t_rise_90    trig v(sae) val=$half fall=2 targ v(q_one)  val=$high td=20n rise=1
meas tran t_fall_10    trig v(sae) val=$half fall=3 targ v(q_one)  val=$low  td=30n fall=1
meas tran t_rise_90_16 trig v(sae) val=$half fall=2 targ v(q_wire) val=$high td=20n rise=1
meas tran t_fall_10_16 trig v(sae) val=$half fall=3 targ v(q_wire) val=$low  td=30n fall=1
let t_clk_q90_rise_ns    = t_rise_90 * 1e9
let t_clk_q90_fall_ns    = t_fall_10 * 1e9
let t_clk_q90_rise_16_ns = t_rise_90_16 * 1e9
let t_clk_q90_fall_16_ns = t_fall_10_16 * 1e9
print t_clk_q90_rise_ns t_clk_q90_fall_ns t_clk_q90_rise_16_ns t_clk_q90_fall_16_ns

* standby, RBL parked, SAE low
meas tran i_one  avg i(vddone)  from=900n to=1000n
meas tran i_zero avg i(vddzero) from=900n to=1000n
let i_standby_q1_na = -i_one * 1e9
let i_standby_q0_na = -i_zero * 1e9
print i_standby_q1_na i_standby_q0_na

* idle, RBL at VDD, SAE low
meas tran i_idle avg i(vddidle) from=900n to=1000n
let i_idle_na = -i_idle * 1e9
print i_idle_na
.endc
.end
