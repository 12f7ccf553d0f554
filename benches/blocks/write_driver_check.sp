* ------------------------------------------------------------------
* write_driver_check.sp: write driver levels, data latch and standby current
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Corner
* ------------------------------------------------------------------
* Edit the three lines together: tt 1.8 27, ss 1.5 -40, ff 1.98 85,
* sf 1.5 -40, fs 1.5 85.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.5

.include ../../build/spice/zapsram8_write_driver.spice
.include ../../build/spice/zapsram8_bitcell.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* Each driver has its own supply so that its standby current is read alone.
VDD     VDD     0  {vdd}
VDDALT  VDDALT  0  {vdd}
VDDL    VDDL    0  {vdd}

* ------------------------------------------------------------------
* Inputs through kit buffers
* ------------------------------------------------------------------
* Writes of 1 (WDE high 10-15 ns) and 0 (20-25 ns) into cell 0, whose write
* wordline is high 10.5-14 and 20.5-24 ns. D moves 2 ns after each rise of
* WDE, while the latch is closed. The second driver holds D low in standby.
VWDE    WDE_IN  0  PWL(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0
+                     20n 0 20.05n {vdd} 25n {vdd} 25.05n 0)
VWWL    WWL_IN  0  PWL(0 0 10.5n 0 10.55n {vdd} 14n {vdd} 14.05n 0
+                     20.5n 0 20.55n {vdd} 24n {vdd} 24.05n 0)
VD      D_IN    0  PWL(0 {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd})
VDALT   DALT_IN 0  0
Xwde    WDE_IN  0 0 VDDL VDDL WDE   sky130_fd_sc_hd__buf_2
Xwwl    WWL_IN  0 0 VDDL VDDL WWL0  sky130_fd_sc_hd__buf_2
Xd      D_IN    0 0 VDDL VDDL D     sky130_fd_sc_hd__buf_2
Xdalt   DALT_IN 0 0 VDDL VDDL D_ALT sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Drivers and their bitline loads
* ------------------------------------------------------------------
Xdut    D     WDE WBL     WBLB     VDD    0 zapsram8_write_driver
Xalt    D_ALT WDE WBL_ALT WBLB_ALT VDDALT 0 zapsram8_write_driver
Cwbl    WBL      0 8f
Cwblb   WBLB     0 8f
Cwbla   WBL_ALT  0 8f
Cwblba  WBLB_ALT 0 8f
Xcell0  WWL0 0 WBL WBLB 0 Q0 QB0 VDDL 0 zapsram8_bitcell
Xcell1  0    0 WBL WBLB 0 Q1 QB1 VDDL 0 zapsram8_bitcell
Xcell2  0    0 WBL WBLB 0 Q2 QB2 VDDL 0 zapsram8_bitcell
Xcell3  0    0 WBL WBLB 0 Q3 QB3 VDDL 0 zapsram8_bitcell
Xcell4  0    0 WBL WBLB 0 Q4 QB4 VDDL 0 zapsram8_bitcell
Xcell5  0    0 WBL WBLB 0 Q5 QB5 VDDL 0 zapsram8_bitcell
Xcell6  0    0 WBL WBLB 0 Q6 QB6 VDDL 0 zapsram8_bitcell
Xcell7  0    0 WBL WBLB 0 Q7 QB7 VDDL 0 zapsram8_bitcell
Xcell8  0    0 WBL WBLB 0 Q8 QB8 VDDL 0 zapsram8_bitcell
Xcell9  0    0 WBL WBLB 0 Q9 QB9 VDDL 0 zapsram8_bitcell
Xcell10 0    0 WBL WBLB 0 Q10 QB10 VDDL 0 zapsram8_bitcell
Xcell11 0    0 WBL WBLB 0 Q11 QB11 VDDL 0 zapsram8_bitcell
Xcell12 0    0 WBL WBLB 0 Q12 QB12 VDDL 0 zapsram8_bitcell
Xcell13 0    0 WBL WBLB 0 Q13 QB13 VDDL 0 zapsram8_bitcell
Xcell14 0    0 WBL WBLB 0 Q14 QB14 VDDL 0 zapsram8_bitcell
Xcell15 0    0 WBL WBLB 0 Q15 QB15 VDDL 0 zapsram8_bitcell
.ic v(Q0)=0 v(QB0)={vdd}
.ic v(Q1)={vdd} v(QB1)=0
.ic v(Q2)=0 v(QB2)={vdd}
.ic v(Q3)={vdd} v(QB3)=0
.ic v(Q4)=0 v(QB4)={vdd}
.ic v(Q5)={vdd} v(QB5)=0
.ic v(Q6)=0 v(QB6)={vdd}
.ic v(Q7)={vdd} v(QB7)=0
.ic v(Q8)=0 v(QB8)={vdd}
.ic v(Q9)={vdd} v(QB9)=0
.ic v(Q10)=0 v(QB10)={vdd}
.ic v(Q11)={vdd} v(QB11)=0
.ic v(Q12)=0 v(QB12)={vdd}
.ic v(Q13)={vdd} v(QB13)=0
.ic v(Q14)=0 v(QB14)={vdd}
.ic v(Q15)={vdd} v(QB15)=0

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
.tran 0.05n 1000n

* levels while WDE is high, D having moved at 12 and 22 ns
.meas tran wbl_min_write1   min v(WBL)  from=11n to=15n
.meas tran wblb_max_write1  max v(WBLB) from=11n to=15n
.meas tran wbl_max_write0   max v(WBL)  from=21n to=25n
.meas tran wblb_min_write0  min v(WBLB) from=21n to=25n

* both bitlines at VSS while WDE is low
.meas tran wbl_max_idle     max v(WBL)  from=16n to=19n
.meas tran wblb_max_idle    max v(WBLB) from=16n to=19n
.meas tran wbl_max_standby  max v(WBL)  from=27n to=1000n
.meas tran wblb_max_standby max v(WBLB) from=27n to=1000n

* cell 0 after each write
.meas tran q_after_write1   find v(Q0) at=19n
.meas tran q_after_write0   find v(Q0) at=29n

* drive delay from WDE and cell flip from its write wordline
.meas tran t_wbl_rise trig v(WDE)  val='vdd/2' rise=1 targ v(WBL)  val='0.9*vdd' rise=1
.meas tran t_wblb_rise trig v(WDE) val='vdd/2' rise=2 targ v(WBLB) val='0.9*vdd' rise=1
.meas tran t_flip1 trig v(WWL0) val='vdd/2' rise=1 targ v(Q0) val='vdd/2' rise=1
.meas tran t_flip0 trig v(WWL0) val='vdd/2' rise=2 targ v(Q0) val='vdd/2' fall=1

* standby, WDE low, D high on the first driver and low on the second
.meas tran i_d1 avg i(VDD)    from=900n to=1000n
.meas tran i_d0 avg i(VDDALT) from=900n to=1000n

.meas tran t_wbl_rise_ns   param='t_wbl_rise*1e9'
.meas tran t_wblb_rise_ns  param='t_wblb_rise*1e9'
.meas tran t_flip1_ns      param='t_flip1*1e9'
.meas tran t_flip0_ns      param='t_flip0*1e9'
.meas tran i_standby_d1_na param='-i_d1*1e9'
.meas tran i_standby_d0_na param='-i_d0*1e9'
.end
