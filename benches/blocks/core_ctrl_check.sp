* ------------------------------------------------------------------
* core_ctrl_check.sp: buffer delays, interlocks, done, idle and standby current
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
.option method=gear

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_core_ctrl.spice
.include ../../build/spice/zapsram8_wl_driver.spice
.include ../../build/spice/zapsram8_decoder.spice
.include ../../build/spice/zapsram8_precharge.spice
.include ../../build/spice/zapsram8_sense.spice
.include ../../build/spice/zapsram8_replica_sense.spice
.include ../../build/spice/zapsram8_write_driver.spice
.include ../../build/spice/zapsram8_bitcell.spice

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
* A data column's precharge, sense stage and write driver, with its 16
* cells' drains and wire as 25 fF on each bitline. The replica row's
* dummy, which stores 0, is drawn in full.
.subckt column PRE_N PARK SAE WDE D RWL_R Q VDD VSS
XPRE   PRE_N PARK RBL VDD VSS zapsram8_precharge
XSENSE RBL SAE Q VDD VSS zapsram8_sense
XWRITE D WDE WBL WBLB VDD VSS zapsram8_write_driver
XDUMMY VSS RWL_R WBL WBLB RBL VSS VDD VDD VSS zapsram8_bitcell
CRBL   RBL  VSS 25f
CWBL   WBL  VSS 25f
CWBLB  WBLB VSS 25f
CQ     Q    VSS 10f
.ends

* A data row's 16 cells as estimated gate and wire loads, 16 read-buffer
* gates and 10 fF on RWL, 32 access gates and 10 fF on WWL
.subckt row SEL RWL_EN WWL_EN RWL WWL VDD VSS
XD SEL RWL_EN WWL_EN RWL WWL VDD VSS zapsram8_wl_driver
CR RWL VSS 26f
CW WWL VSS 42f
.ends

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
* The block has its own supply so that its standby current is read alone.
VCC  VDD_CC  0 {vdd}
VROW VDD_ROW 0 {vdd}
VCOL VDD_COL 0 {vdd}
VBUF VDD_BUF 0 {vdd}

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* Standby, a read of row 15, a write of row 5, then standby again. Each
* input moves as the controller moves it. PRE_N and PARK fall together at
* 10 ns and rise together at 35 ns. PRE_N rises 0.1 ns after RWL_EN and
* SAE, WDE 0.1 ns after WWL_EN. The enables fall about 0.5 ns after done,
* PRE_N 0.1 ns after idle rises after the read, and WDE 0.4 ns after idle
* rises after the write. ADDR moves from 15 to 5 at 16 ns, while idle is
* low. An edge moved later than done here leaves the access without done,
* and its measures then fail.
VPRE IN_PRE_N  0 pwl(0 {vdd} 10n {vdd} 10.05n 0 15.1n 0 15.15n {vdd} 17.5n {vdd} 17.55n 0
+ 35n 0 35.05n {vdd})
VPRK IN_PARK   0 pwl(0 {vdd} 10n {vdd} 10.05n 0 35n 0 35.05n {vdd})
VRE  IN_RWL_EN 0 pwl(0 0 15n 0 15.05n {vdd} 16.7n {vdd} 16.75n 0)
VSAE IN_SAE    0 pwl(0 0 15n 0 15.05n {vdd} 16.7n {vdd} 16.75n 0)
VWE  IN_WWL_EN 0 pwl(0 0 25n 0 25.05n {vdd} 27.5n {vdd} 27.55n 0)
VWDE IN_WDE    0 pwl(0 0 25.1n 0 25.15n {vdd} 28.7n {vdd} 28.75n 0)
VAD0 IN_ADDR0  0 pwl(0 0 10n 0 10.05n {vdd} 35n {vdd} 35.05n 0)
VAD1 IN_ADDR1  0 pwl(0 0 10n 0 10.05n {vdd} 16n {vdd} 16.05n 0)
VAD2 IN_ADDR2  0 pwl(0 0 10n 0 10.05n {vdd} 35n {vdd} 35.05n 0)
VAD3 IN_ADDR3  0 pwl(0 0 10n 0 10.05n {vdd} 16n {vdd} 16.05n 0)
VDAT IN_DATA   0 {vdd}
XB0  IN_PRE_N  0 0 VDD_BUF VDD_BUF PRE_N  sky130_fd_sc_hd__buf_2
XB1  IN_PARK   0 0 VDD_BUF VDD_BUF PARK   sky130_fd_sc_hd__buf_2
XB2  IN_RWL_EN 0 0 VDD_BUF VDD_BUF RWL_EN sky130_fd_sc_hd__buf_2
XB3  IN_SAE    0 0 VDD_BUF VDD_BUF SAE    sky130_fd_sc_hd__buf_2
XB4  IN_WWL_EN 0 0 VDD_BUF VDD_BUF WWL_EN sky130_fd_sc_hd__buf_2
XB5  IN_WDE    0 0 VDD_BUF VDD_BUF WDE    sky130_fd_sc_hd__buf_2
XB6  IN_ADDR0  0 0 VDD_BUF VDD_BUF ADDR0  sky130_fd_sc_hd__buf_2
XB7  IN_ADDR1  0 0 VDD_BUF VDD_BUF ADDR1  sky130_fd_sc_hd__buf_2
XB8  IN_ADDR2  0 0 VDD_BUF VDD_BUF ADDR2  sky130_fd_sc_hd__buf_2
XB9  IN_ADDR3  0 0 VDD_BUF VDD_BUF ADDR3  sky130_fd_sc_hd__buf_2
XB10 IN_DATA   0 0 VDD_BUF VDD_BUF D_ONE  sky130_fd_sc_hd__buf_2
XB11 D_ONE     0 0 VDD_BUF VDD_BUF D_ZERO sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------
XCC PRE_N PARK RWL_EN SAE WWL_EN WDE ADDR0 ADDR1 ADDR2 ADDR3 DETECT WBLB_R PRE_N_I PARK_I RWL_EN_I SAE_I
+ WWL_EN_I WDE_I A0 A1 A2 A3 RWL_R DONE IDLE VDD_CC 0 zapsram8_core_ctrl

* The replica column's sense, on the column supply as in the core
XDETECT RBL_R DETECT VDD_COL 0 zapsram8_replica_sense

* Control spine wire
CPRE PRE_N_I  0 15f
CPRK PARK_I   0 15f
CRE  RWL_EN_I 0 15f
CSAE SAE_I    0 15f
CWE  WWL_EN_I 0 15f
CWDE WDE_I    0 15f
CA0  A0       0 15f
CA1  A1       0 15f
CA2  A2       0 15f
CA3  A3       0 15f
CDET DETECT   0 15f

* DONE and IDLE go to one controller gate each
XDONE DONE 0 0 VDD_BUF VDD_BUF DONE_LOAD sky130_fd_sc_hd__buf_2
XIDLE IDLE 0 0 VDD_BUF VDD_BUF IDLE_LOAD sky130_fd_sc_hd__buf_2
CDONE DONE 0 10f
CIDLE IDLE 0 10f

* ------------------------------------------------------------------
* Rows
* ------------------------------------------------------------------
XDEC A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD_ROW 0 zapsram8_decoder
XROW0  SEL0  RWL_EN_I WWL_EN_I RWL0  WWL0  VDD_ROW 0 row
XROW1  SEL1  RWL_EN_I WWL_EN_I RWL1  WWL1  VDD_ROW 0 row
XROW2  SEL2  RWL_EN_I WWL_EN_I RWL2  WWL2  VDD_ROW 0 row
XROW3  SEL3  RWL_EN_I WWL_EN_I RWL3  WWL3  VDD_ROW 0 row
XROW4  SEL4  RWL_EN_I WWL_EN_I RWL4  WWL4  VDD_ROW 0 row
XROW5  SEL5  RWL_EN_I WWL_EN_I RWL5  WWL5  VDD_ROW 0 row
XROW6  SEL6  RWL_EN_I WWL_EN_I RWL6  WWL6  VDD_ROW 0 row
XROW7  SEL7  RWL_EN_I WWL_EN_I RWL7  WWL7  VDD_ROW 0 row
XROW8  SEL8  RWL_EN_I WWL_EN_I RWL8  WWL8  VDD_ROW 0 row
XROW9  SEL9  RWL_EN_I WWL_EN_I RWL9  WWL9  VDD_ROW 0 row
XROW10 SEL10 RWL_EN_I WWL_EN_I RWL10 WWL10 VDD_ROW 0 row
XROW11 SEL11 RWL_EN_I WWL_EN_I RWL11 WWL11 VDD_ROW 0 row
XROW12 SEL12 RWL_EN_I WWL_EN_I RWL12 WWL12 VDD_ROW 0 row
XROW13 SEL13 RWL_EN_I WWL_EN_I RWL13 WWL13 VDD_ROW 0 row
XROW14 SEL14 RWL_EN_I WWL_EN_I RWL14 WWL14 VDD_ROW 0 row
XROW15 SEL15 RWL_EN_I WWL_EN_I RWL15 WWL15 VDD_ROW 0 row

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
XCOL0  PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q0  VDD_COL 0 column
XCOL1  PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q1  VDD_COL 0 column
XCOL2  PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q2  VDD_COL 0 column
XCOL3  PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q3  VDD_COL 0 column
XCOL4  PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q4  VDD_COL 0 column
XCOL5  PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q5  VDD_COL 0 column
XCOL6  PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q6  VDD_COL 0 column
XCOL7  PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q7  VDD_COL 0 column
XCOL8  PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q8  VDD_COL 0 column
XCOL9  PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q9  VDD_COL 0 column
XCOL10 PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q10 VDD_COL 0 column
XCOL11 PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q11 VDD_COL 0 column
XCOL12 PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q12 VDD_COL 0 column
XCOL13 PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q13 VDD_COL 0 column
XCOL14 PRE_N_I PARK_I SAE_I WDE_I D_ONE  RWL_R Q14 VDD_COL 0 column
XCOL15 PRE_N_I PARK_I SAE_I WDE_I D_ZERO RWL_R Q15 VDD_COL 0 column

* Replica column in full: precharge, 16 dummies on the data rows, the
* active replica cell, and its write driver with D low
XPRE_R   PRE_N_I PARK_I RBL_R VDD_COL 0 zapsram8_precharge
XWRITE_R 0 WDE_I WBL_R WBLB_R VDD_COL 0 zapsram8_write_driver
XREPLICA 0     RWL_R WBL_R WBLB_R RBL_R VDD_COL 0 VDD_COL 0 zapsram8_bitcell
XDUMMY0  WWL0  RWL0  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY1  WWL1  RWL1  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY2  WWL2  RWL2  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY3  WWL3  RWL3  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY4  WWL4  RWL4  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY5  WWL5  RWL5  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY6  WWL6  RWL6  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY7  WWL7  RWL7  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY8  WWL8  RWL8  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY9  WWL9  RWL9  WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY10 WWL10 RWL10 WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY11 WWL11 RWL11 WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY12 WWL12 RWL12 WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY13 WWL13 RWL13 WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY14 WWL14 RWL14 WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
XDUMMY15 WWL15 RWL15 WBL_R WBLB_R RBL_R 0 VDD_COL VDD_COL 0 zapsram8_bitcell
CRWL_R   RWL_R  0 10f
CRBL_R   RBL_R  0 8f
CWBL_R   WBL_R  0 8f
CWBLB_R  WBLB_R 0 8f

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
save v(pre_n) v(park) v(rwl_en) v(sae) v(wwl_en) v(wde) v(addr0) v(addr3)
+ v(pre_n_i) v(park_i) v(rwl_en_i) v(sae_i) v(wwl_en_i) v(wde_i) v(a0) v(a3) v(idle) v(done)
+ v(rwl_r) v(rbl_r) v(wblb_r) v(xcc.wwl_r) v(rwl15) v(wwl5) v(vdd_cc) i(vcc)
tran 10p 1u 0 2n
let vdd = v(vdd_cc)[0]
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd

* Buffer delays, 50% to 50%. The rises of RWL_EN and WWL_EN wait on their
* interlocks, so they are printed apart from the worst.
meas tran d_rwl_en_rise trig v(rwl_en) val=$&mid rise=1 targ v(rwl_en_i) val=$&mid rise=1
meas tran d_rwl_en_fall trig v(rwl_en) val=$&mid fall=1 targ v(rwl_en_i) val=$&mid fall=1
meas tran d_wwl_en_rise trig v(wwl_en) val=$&mid rise=1 targ v(wwl_en_i) val=$&mid rise=1
meas tran d_wwl_en_fall trig v(wwl_en) val=$&mid fall=1 targ v(wwl_en_i) val=$&mid fall=1
meas tran d_sae_rise    trig v(sae)    val=$&mid rise=1 targ v(sae_i)    val=$&mid rise=1
meas tran d_wde_rise    trig v(wde)    val=$&mid rise=1 targ v(wde_i)    val=$&mid rise=1
meas tran d_wde_fall    trig v(wde)    val=$&mid fall=1 targ v(wde_i)    val=$&mid fall=1
meas tran d_addr_rise   trig v(addr0)  val=$&mid rise=1 targ v(a0)       val=$&mid rise=1
meas tran d_addr_fall   trig v(addr0)  val=$&mid fall=1 targ v(a0)       val=$&mid fall=1
meas tran d_pre_n_fall  trig v(pre_n)  val=$&mid fall=1 targ v(pre_n_i)  val=$&mid fall=1
meas tran d_pre_n_fall2 trig v(pre_n)  val=$&mid fall=2 targ v(pre_n_i)  val=$&mid fall=2
meas tran d_pre_n_rise  trig v(pre_n)  val=$&mid rise=1 targ v(pre_n_i)  val=$&mid rise=1
meas tran d_pre_n_rise2 trig v(pre_n)  val=$&mid rise=2 targ v(pre_n_i)  val=$&mid rise=2
meas tran d_park_fall   trig v(park)   val=$&mid fall=1 targ v(park_i)   val=$&mid fall=1
meas tran d_park_rise   trig v(park)   val=$&mid rise=1 targ v(park_i)   val=$&mid rise=1
let worst_delay = max(max(d_rwl_en_fall, d_wwl_en_fall), max(d_sae_rise, max(d_wde_rise, d_wde_fall)))
let worst_delay = max(worst_delay, max(d_addr_rise, d_addr_fall))

* Interlocks. PRE_N_I at 90% before RWL_EN_I at 10%, WBLB_R at 90% before
* WWL_EN_I at 10%, and PRE_N_I at 90% whenever PARK_I is above 10%.
meas tran pre_high   when v(pre_n_i)=$&hi rise=1
meas tran rwl_en_on  when v(rwl_en_i)=$&lo rise=1
meas tran rwl15_on   when v(rwl15)=$&lo rise=1
meas tran wblb_high  when v(wblb_r)=$&hi rise=1
meas tran wwl_en_on  when v(wwl_en_i)=$&lo rise=1
meas tran wwl5_on    when v(wwl5)=$&lo rise=1
meas tran gap_make   trig v(park_i)  val=$&lo fall=1 targ v(pre_n_i) val=$&hi fall=1
meas tran gap_break  trig v(pre_n_i) val=$&hi rise=2 targ v(park_i)  val=$&lo rise=1
let gap_read = rwl_en_on - pre_high
let gap_read_row = rwl15_on - pre_high
let gap_write = wwl_en_on - wblb_high
let gap_write_row = wwl5_on - wblb_high
let overlap = (v(pre_n_i) lt hi) and (v(park_i) gt lo)
let overlap_max = vecmax(overlap)

* Done from the replica wordlines, and SAE_I ended by done
meas tran t_rwl_r_done   trig v(rwl_r)     val=$&mid td=14n rise=1 targ v(done)  val=$&mid td=14n rise=1
meas tran t_rbl_r_done   trig v(rbl_r)     val=$&mid td=14n fall=1 targ v(done)  val=$&mid td=14n rise=1
meas tran t_done_sae_i   trig v(done)      val=$&mid td=14n rise=1 targ v(sae_i) val=$&mid td=14n fall=1
meas tran t_rwl_en_done  trig v(rwl_en)    val=$&mid td=14n rise=1 targ v(done)  val=$&mid td=14n rise=1
meas tran t_rwl15_rwl_r  trig v(rwl15)     val=$&mid td=14n rise=1 targ v(rwl_r) val=$&mid td=14n rise=1
meas tran t_wwl_r_done   trig v(xcc.wwl_r) val=$&mid td=24n rise=1 targ v(done)  val=$&mid td=24n rise=1
meas tran t_wwl_r_undone trig v(xcc.wwl_r) val=$&mid td=24n fall=1 targ v(done)  val=$&mid td=24n fall=1
meas tran t_wwl_en_done  trig v(wwl_en)    val=$&mid td=24n rise=1 targ v(done)  val=$&mid td=24n rise=1

* Leaving park raises done until the precharge has lifted RBL_R. The
* controller's flops are clear in the low phase, so the pulse must end
* before the rising edge, and its end after PARK sets the least CEN setup.
meas tran done_unpark_peak  max v(done) from=10n to=14n
meas tran t_unpark_done     trig v(done) val=$&mid td=9n rise=1 targ v(done) val=$&mid td=9n fall=1
meas tran t_park_done_end   trig v(park) val=$&mid td=9n fall=1 targ v(done) val=$&mid td=9n fall=1

* Idle after the enables and the replica wordlines, and the address held
* while idle is low
meas tran t_idle_fall_read  trig v(rwl_en)    val=$&mid td=14n rise=1 targ v(idle) val=$&mid td=14n fall=1
meas tran t_idle_rise_read  trig v(rwl_r)     val=$&mid td=14n fall=1 targ v(idle) val=$&mid td=14n rise=1
meas tran t_idle_fall_write trig v(wwl_en)    val=$&mid td=24n rise=1 targ v(idle) val=$&mid td=24n fall=1
meas tran t_idle_rise_write trig v(xcc.wwl_r) val=$&mid td=24n fall=1 targ v(idle) val=$&mid td=24n rise=1
meas tran idle_rise_read    when v(idle)=$&mid td=14n rise=1
meas tran a3_fall           when v(a3)=$&mid td=14n fall=1
meas tran a3_before_idle    find v(a3) at=16.6n
meas tran done_standby      find v(done) at=995n
meas tran idle_standby      find v(idle) at=995n
let addr_hold = a3_fall - idle_rise_read

* Standby current of the block, macro deselected
meas tran i_cc_avg avg i(vcc) from=900n to=1u
let i_leak_na = -i_cc_avg * 1e9

let ps = 1e12
let p_worst = worst_delay * ps
let p_rwl_en_rise = d_rwl_en_rise * ps
let p_wwl_en_rise = d_wwl_en_rise * ps
let p_pre_fall = d_pre_n_fall * ps
let p_pre_fall2 = d_pre_n_fall2 * ps
let p_pre_rise = d_pre_n_rise * ps
let p_pre_rise2 = d_pre_n_rise2 * ps
let p_park_fall = d_park_fall * ps
let p_park_rise = d_park_rise * ps
let p_gap_read = gap_read * ps
let p_gap_read_row = gap_read_row * ps
let p_gap_write = gap_write * ps
let p_gap_write_row = gap_write_row * ps
let p_gap_make = gap_make * ps
let p_gap_break = gap_break * ps
let p_rwl_r_done = t_rwl_r_done * ps
let p_rbl_r_done = t_rbl_r_done * ps
let p_done_sae = t_done_sae_i * ps
let p_wwl_r_done = t_wwl_r_done * ps
let p_wwl_r_undone = t_wwl_r_undone * ps
let p_rwl_en_done = t_rwl_en_done * ps
let p_wwl_en_done = t_wwl_en_done * ps
let p_rwl15_rwl_r = t_rwl15_rwl_r * ps
let p_unpark_done = t_unpark_done * ps
let p_park_done_end = t_park_done_end * ps
let p_if_r = t_idle_fall_read * ps
let p_ir_r = t_idle_rise_read * ps
let p_if_w = t_idle_fall_write * ps
let p_ir_w = t_idle_rise_write * ps
let p_addr_hold = addr_hold * ps
echo "RESULT buffer_delay_worst_ps          $&p_worst"
echo "RESULT rwl_en_rise_ps                 $&p_rwl_en_rise"
echo "RESULT wwl_en_rise_ps                 $&p_wwl_en_rise"
echo "RESULT pre_n_fall_parked_ps           $&p_pre_fall"
echo "RESULT pre_n_fall_ps                  $&p_pre_fall2"
echo "RESULT pre_n_rise_ps                  $&p_pre_rise"
echo "RESULT pre_n_rise_parking_ps          $&p_pre_rise2"
echo "RESULT park_fall_ps                   $&p_park_fall"
echo "RESULT park_rise_ps                   $&p_park_rise"
echo "RESULT gap_pre_n_i_rwl_en_i_ps        $&p_gap_read"
echo "RESULT gap_pre_n_i_rwl15_ps           $&p_gap_read_row"
echo "RESULT gap_wblb_r_wwl_en_i_ps         $&p_gap_write"
echo "RESULT gap_wblb_r_wwl5_ps             $&p_gap_write_row"
echo "RESULT gap_make_ps                    $&p_gap_make"
echo "RESULT gap_break_ps                   $&p_gap_break"
echo "RESULT overlap_max                    $&overlap_max"
echo "RESULT rwl15_to_rwl_r_ps              $&p_rwl15_rwl_r"
echo "RESULT rwl_r_to_done_ps               $&p_rwl_r_done"
echo "RESULT rbl_r_to_done_ps               $&p_rbl_r_done"
echo "RESULT done_to_sae_i_fall_ps          $&p_done_sae"
echo "RESULT rwl_en_to_done_ps              $&p_rwl_en_done"
echo "RESULT wwl_r_to_done_ps               $&p_wwl_r_done"
echo "RESULT wwl_r_fall_to_done_fall_ps     $&p_wwl_r_undone"
echo "RESULT wwl_en_to_done_ps              $&p_wwl_en_done"
echo "RESULT done_unpark_peak_v             $&done_unpark_peak"
echo "RESULT done_unpark_width_ps           $&p_unpark_done"
echo "RESULT park_to_done_end_ps            $&p_park_done_end"
echo "RESULT idle_fall_after_rwl_en_ps      $&p_if_r"
echo "RESULT idle_rise_after_rwl_r_ps       $&p_ir_r"
echo "RESULT idle_fall_after_wwl_en_ps      $&p_if_w"
echo "RESULT idle_rise_after_wwl_r_ps       $&p_ir_w"
echo "RESULT a3_before_idle_v               $&a3_before_idle"
echo "RESULT a3_after_idle_ps               $&p_addr_hold"
echo "RESULT done_standby_v                 $&done_standby"
echo "RESULT idle_standby_v                 $&idle_standby"
echo "RESULT i_standby_cc_na                $&i_leak_na"
.endc
.end
