* ------------------------------------------------------------------
* precharge_check.sp: precharge time, park time and standby current
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------
* Edit the three lines together: ss 1.5 -40, ff 1.98 85, tt 1.8 27.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.5

.include ../../build/spice/zapsram8_precharge.spice
.include ../../build/spice/zapsram8_sense.spice
.include ../../build/spice/zapsram8_bitcell.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* The block has its own supply so that its standby current is read alone.
VDD     VDD     0  {vdd}
VDDL    VDDL    0  {vdd}

* ------------------------------------------------------------------
* Inputs through kit buffers
* ------------------------------------------------------------------
* Standby for 1 us, then park off, precharge, precharge off, park on.
VPARK   PARK_IN 0  PWL(0 {vdd} 1000n {vdd} 1000.05n 0 1006n 0 1006.05n {vdd})
VPRE    PRE_IN  0  PWL(0 {vdd} 1001n {vdd} 1001.05n 0 1005n 0 1005.05n {vdd})
Xpark   PARK_IN 0 0 VDDL VDDL PARK  sky130_fd_sc_hd__buf_2
Xpre    PRE_IN  0 0 VDDL VDDL PRE_N sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Block and its RBL load
* ------------------------------------------------------------------
Xdut    PRE_N PARK RBL VDD 0 zapsram8_precharge
Cwire   RBL   0  8f
Xsense  RBL   0  SENSE_Q VDDL 0 zapsram8_sense
Cq      SENSE_Q 0 10f
Xcell0  0 0 0 0 RBL Q0 QB0 VDDL 0 zapsram8_bitcell
Xcell1  0 0 0 0 RBL Q1 QB1 VDDL 0 zapsram8_bitcell
Xcell2  0 0 0 0 RBL Q2 QB2 VDDL 0 zapsram8_bitcell
Xcell3  0 0 0 0 RBL Q3 QB3 VDDL 0 zapsram8_bitcell
Xcell4  0 0 0 0 RBL Q4 QB4 VDDL 0 zapsram8_bitcell
Xcell5  0 0 0 0 RBL Q5 QB5 VDDL 0 zapsram8_bitcell
Xcell6  0 0 0 0 RBL Q6 QB6 VDDL 0 zapsram8_bitcell
Xcell7  0 0 0 0 RBL Q7 QB7 VDDL 0 zapsram8_bitcell
Xcell8  0 0 0 0 RBL Q8 QB8 VDDL 0 zapsram8_bitcell
Xcell9  0 0 0 0 RBL Q9 QB9 VDDL 0 zapsram8_bitcell
Xcell10 0 0 0 0 RBL Q10 QB10 VDDL 0 zapsram8_bitcell
Xcell11 0 0 0 0 RBL Q11 QB11 VDDL 0 zapsram8_bitcell
Xcell12 0 0 0 0 RBL Q12 QB12 VDDL 0 zapsram8_bitcell
Xcell13 0 0 0 0 RBL Q13 QB13 VDDL 0 zapsram8_bitcell
Xcell14 0 0 0 0 RBL Q14 QB14 VDDL 0 zapsram8_bitcell
Xcell15 0 0 0 0 RBL Q15 QB15 VDDL 0 zapsram8_bitcell
.ic v(Q0)={vdd} v(QB0)=0
.ic v(Q1)={vdd} v(QB1)=0
.ic v(Q2)={vdd} v(QB2)=0
.ic v(Q3)={vdd} v(QB3)=0
.ic v(Q4)={vdd} v(QB4)=0
.ic v(Q5)={vdd} v(QB5)=0
.ic v(Q6)={vdd} v(QB6)=0
.ic v(Q7)={vdd} v(QB7)=0
.ic v(Q8)={vdd} v(QB8)=0
.ic v(Q9)={vdd} v(QB9)=0
.ic v(Q10)={vdd} v(QB10)=0
.ic v(Q11)={vdd} v(QB11)=0
.ic v(Q12)={vdd} v(QB12)=0
.ic v(Q13)={vdd} v(QB13)=0
.ic v(Q14)={vdd} v(QB14)=0
.ic v(Q15)={vdd} v(QB15)=0

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
.tran 0.1n 1012n
.meas tran i_vdd       avg i(VDD) from=900n to=1000n
.meas tran t_precharge trig v(PRE_N) val='vdd/2' fall=1 targ v(RBL) val='0.9*vdd' rise=1
.meas tran t_park      trig v(PARK)  val='vdd/2' rise=1 targ v(RBL) val='0.1*vdd' fall=1
.meas tran i_standby_na   param='-i_vdd*1e9'
.meas tran t_precharge_ns param='t_precharge*1e9'
.meas tran t_park_ns      param='t_park*1e9'
.end
