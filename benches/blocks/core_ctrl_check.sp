* ------------------------------------------------------------------
* core_ctrl_check.sp: buffer delays, interlock, idle and standby current
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
.option method=gear

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_core_ctrl.spice
.include ../../build/spice/zapsram8_wl_driver.spice
.include ../../build/spice/zapsram8_decoder.spice

* ------------------------------------------------------------------
* Column loads, estimated
* ------------------------------------------------------------------
* Precharge gate, pfet_01v8_hvt 1/0.15
.subckt load_precharge G VDD
X0 VDD G VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
.ends

* Park gate, nfet_01v8 1/0.15
.subckt load_park G VSS
X0 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends

* Clock input of a sense stage or write driver, an inverter of 1 um devices
.subckt load_clock G VDD VSS
X0 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
X1 VDD G VDD VDD sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15
.ends

.subckt columns PRE_N_I PARK_I SAE_I WDE_I VDD VSS
XP0  PRE_N_I VDD load_precharge
XP1  PRE_N_I VDD load_precharge
XP2  PRE_N_I VDD load_precharge
XP3  PRE_N_I VDD load_precharge
XP4  PRE_N_I VDD load_precharge
XP5  PRE_N_I VDD load_precharge
XP6  PRE_N_I VDD load_precharge
XP7  PRE_N_I VDD load_precharge
XP8  PRE_N_I VDD load_precharge
XP9  PRE_N_I VDD load_precharge
XP10 PRE_N_I VDD load_precharge
XP11 PRE_N_I VDD load_precharge
XP12 PRE_N_I VDD load_precharge
XP13 PRE_N_I VDD load_precharge
XP14 PRE_N_I VDD load_precharge
XP15 PRE_N_I VDD load_precharge
XK0  PARK_I VSS load_park
XK1  PARK_I VSS load_park
XK2  PARK_I VSS load_park
XK3  PARK_I VSS load_park
XK4  PARK_I VSS load_park
XK5  PARK_I VSS load_park
XK6  PARK_I VSS load_park
XK7  PARK_I VSS load_park
XK8  PARK_I VSS load_park
XK9  PARK_I VSS load_park
XK10 PARK_I VSS load_park
XK11 PARK_I VSS load_park
XK12 PARK_I VSS load_park
XK13 PARK_I VSS load_park
XK14 PARK_I VSS load_park
XK15 PARK_I VSS load_park
XS0  SAE_I VDD VSS load_clock
XS1  SAE_I VDD VSS load_clock
XS2  SAE_I VDD VSS load_clock
XS3  SAE_I VDD VSS load_clock
XS4  SAE_I VDD VSS load_clock
XS5  SAE_I VDD VSS load_clock
XS6  SAE_I VDD VSS load_clock
XS7  SAE_I VDD VSS load_clock
XS8  SAE_I VDD VSS load_clock
XS9  SAE_I VDD VSS load_clock
XS10 SAE_I VDD VSS load_clock
XS11 SAE_I VDD VSS load_clock
XS12 SAE_I VDD VSS load_clock
XS13 SAE_I VDD VSS load_clock
XS14 SAE_I VDD VSS load_clock
XS15 SAE_I VDD VSS load_clock
XW0  WDE_I VDD VSS load_clock
XW1  WDE_I VDD VSS load_clock
XW2  WDE_I VDD VSS load_clock
XW3  WDE_I VDD VSS load_clock
XW4  WDE_I VDD VSS load_clock
XW5  WDE_I VDD VSS load_clock
XW6  WDE_I VDD VSS load_clock
XW7  WDE_I VDD VSS load_clock
XW8  WDE_I VDD VSS load_clock
XW9  WDE_I VDD VSS load_clock
XW10 WDE_I VDD VSS load_clock
XW11 WDE_I VDD VSS load_clock
XW12 WDE_I VDD VSS load_clock
XW13 WDE_I VDD VSS load_clock
XW14 WDE_I VDD VSS load_clock
XW15 WDE_I VDD VSS load_clock
CP PRE_N_I VSS 10f
CK PARK_I  VSS 10f
CS SAE_I   VSS 10f
CW WDE_I   VSS 10f
.ends

* ------------------------------------------------------------------
* Row side: decoder and 16 wordline drivers with lumped row loads
* ------------------------------------------------------------------
.subckt row SEL RWL_EN WWL_EN RWL WWL VDD VSS
XD SEL RWL_EN WWL_EN RWL WWL VDD VSS zapsram8_wl_driver
CR RWL VSS 26f
CW WWL VSS 42f
.ends

* ------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------
VCC  VDD_CC  0 {vdd}
VROW VDD_ROW 0 {vdd}
VBUF VDD_BUF 0 {vdd}

* Standby, a read of row 15 from standby, a write of row 5, then standby again.
* PRE_N and PARK switch together at 10 ns and at 35 ns to load the interlock.
VPRE IN_PRE_N  0 pwl(0 {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd} 23n {vdd} 23.05n 0 25n 0 25.05n {vdd}
+ 33n {vdd} 33.05n 0 35n 0 35.05n {vdd})
VPRK IN_PARK   0 pwl(0 {vdd} 10n {vdd} 10.05n 0 35n 0 35.05n {vdd})
VRE  IN_RWL_EN 0 pwl(0 0 15.3n 0 15.35n {vdd} 19.3n {vdd} 19.35n 0)
VSAE IN_SAE    0 pwl(0 0 15.3n 0 15.35n {vdd} 20.5n {vdd} 20.55n 0)
VWE  IN_WWL_EN 0 pwl(0 0 25.3n 0 25.35n {vdd} 29.3n {vdd} 29.35n 0)
VWDE IN_WDE    0 pwl(0 0 25.3n 0 25.35n {vdd} 31n {vdd} 31.05n 0)
VAD0 IN_ADDR0  0 pwl(0 0 10n 0 10.05n {vdd} 35n {vdd} 35.05n 0)
VAD1 IN_ADDR1  0 pwl(0 0 10n 0 10.05n {vdd} 23n {vdd} 23.05n 0)
VAD2 IN_ADDR2  0 pwl(0 0 10n 0 10.05n {vdd} 35n {vdd} 35.05n 0)
VAD3 IN_ADDR3  0 pwl(0 0 10n 0 10.05n {vdd} 23n {vdd} 23.05n 0)
XB0 IN_PRE_N  0 0 VDD_BUF VDD_BUF PRE_N  sky130_fd_sc_hd__buf_2
XB1 IN_PARK   0 0 VDD_BUF VDD_BUF PARK   sky130_fd_sc_hd__buf_2
XB2 IN_RWL_EN 0 0 VDD_BUF VDD_BUF RWL_EN sky130_fd_sc_hd__buf_2
XB3 IN_SAE    0 0 VDD_BUF VDD_BUF SAE    sky130_fd_sc_hd__buf_2
XB4 IN_WWL_EN 0 0 VDD_BUF VDD_BUF WWL_EN sky130_fd_sc_hd__buf_2
XB5 IN_WDE    0 0 VDD_BUF VDD_BUF WDE    sky130_fd_sc_hd__buf_2
XB6 IN_ADDR0  0 0 VDD_BUF VDD_BUF ADDR0  sky130_fd_sc_hd__buf_2
XB7 IN_ADDR1  0 0 VDD_BUF VDD_BUF ADDR1  sky130_fd_sc_hd__buf_2
XB8 IN_ADDR2  0 0 VDD_BUF VDD_BUF ADDR2  sky130_fd_sc_hd__buf_2
XB9 IN_ADDR3  0 0 VDD_BUF VDD_BUF ADDR3  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Block under test and its loads
* ------------------------------------------------------------------
XCC PRE_N PARK RWL_EN SAE WWL_EN WDE ADDR0 ADDR1 ADDR2 ADDR3 PRE_N_I PARK_I RWL_EN_I SAE_I WWL_EN_I WDE_I
+ A0 A1 A2 A3 IDLE VDD_CC 0 zapsram8_core_ctrl

XCOL PRE_N_I PARK_I SAE_I WDE_I VDD_BUF 0 columns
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
CRE RWL_EN_I 0 10f
CWE WWL_EN_I 0 10f
CA0 A0 0 5f
CA1 A1 0 5f
CA2 A2 0 5f
CA3 A3 0 5f

* IDLE goes to one controller gate
XIDLE IDLE 0 0 VDD_BUF VDD_BUF IDLE_LOAD sky130_fd_sc_hd__buf_2
CIDLE IDLE 0 5f

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
save v(vdd_cc) v(pre_n) v(park) v(rwl_en) v(sae) v(wwl_en) v(wde) v(addr3)
+ v(pre_n_i) v(park_i) v(rwl_en_i) v(sae_i) v(wwl_en_i) v(wde_i) v(a3) v(idle)
+ v(xcc.rwl_r) v(xcc.wwl_r) v(rwl15) v(wwl5) i(vcc)
tran 10p 1u 0 2n
let vdd = v(vdd_cc)[0]
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd

* Buffer delays, 50% to 50%
meas tran d_rwl_en_rise trig v(rwl_en) val=$&mid rise=1 targ v(rwl_en_i) val=$&mid rise=1
meas tran d_rwl_en_fall trig v(rwl_en) val=$&mid fall=1 targ v(rwl_en_i) val=$&mid fall=1
meas tran d_wwl_en_rise trig v(wwl_en) val=$&mid rise=1 targ v(wwl_en_i) val=$&mid rise=1
meas tran d_wwl_en_fall trig v(wwl_en) val=$&mid fall=1 targ v(wwl_en_i) val=$&mid fall=1
meas tran d_sae_rise    trig v(sae)    val=$&mid rise=1 targ v(sae_i)    val=$&mid rise=1
meas tran d_sae_fall    trig v(sae)    val=$&mid fall=1 targ v(sae_i)    val=$&mid fall=1
meas tran d_wde_rise    trig v(wde)    val=$&mid rise=1 targ v(wde_i)    val=$&mid rise=1
meas tran d_wde_fall    trig v(wde)    val=$&mid fall=1 targ v(wde_i)    val=$&mid fall=1
meas tran d_addr_rise   trig v(addr3)  val=$&mid rise=1 targ v(a3)       val=$&mid rise=1
meas tran d_addr_fall   trig v(addr3)  val=$&mid fall=1 targ v(a3)       val=$&mid fall=1
meas tran d_pre_n_fall  trig v(pre_n)  val=$&mid fall=1 targ v(pre_n_i)  val=$&mid fall=1
meas tran d_pre_n_fall2 trig v(pre_n)  val=$&mid fall=2 targ v(pre_n_i)  val=$&mid fall=2
meas tran d_pre_n_rise  trig v(pre_n)  val=$&mid rise=1 targ v(pre_n_i)  val=$&mid rise=1
meas tran d_park_fall   trig v(park)   val=$&mid fall=1 targ v(park_i)   val=$&mid fall=1
meas tran d_park_rise   trig v(park)   val=$&mid rise=1 targ v(park_i)   val=$&mid rise=1
let worst_delay = max(max(max(d_rwl_en_rise, d_rwl_en_fall), max(d_wwl_en_rise, d_wwl_en_fall)), max(max(d_sae_rise, d_sae_fall), max(d_wde_rise, d_wde_fall)))
let worst_delay = max(worst_delay, max(d_addr_rise, d_addr_fall))

* Wordline rise through the core_ctrl buffer, from its input
meas tran t_rwl15 trig v(rwl_en) val=$&mid rise=1 targ v(rwl15) val=$&hi rise=1
meas tran t_wwl5  trig v(wwl_en) val=$&mid rise=1 targ v(wwl5)  val=$&hi rise=1

* Idle after the enables, and after the replica lines
meas tran t_idle_fall_read  trig v(rwl_en) val=$&mid rise=1 targ v(idle) val=$&mid fall=1
meas tran t_idle_rise_read  trig v(sae)    val=$&mid fall=1 targ v(idle) val=$&mid rise=1
meas tran t_idle_fall_write trig v(wwl_en) val=$&mid rise=1 targ v(idle) val=$&mid fall=2
meas tran t_idle_rise_write trig v(wwl_en) val=$&mid fall=1 targ v(idle) val=$&mid rise=2
meas tran m_rwl_read   trig v(xcc.rwl_r) val=$&lo fall=1 targ v(idle) val=$&mid rise=1
meas tran m_wwl_write  trig v(xcc.wwl_r) val=$&lo fall=1 targ v(idle) val=$&mid rise=2
meas tran idle_between find v(idle) at=23n
meas tran idle_standby find v(idle) at=995n

* Break before make, PRE_N_I below 90% never meets PARK_I above 10%
meas tran gap_make  trig v(park_i)  val=$&lo fall=1 targ v(pre_n_i) val=$&hi fall=1
meas tran gap_break trig v(pre_n_i) val=$&hi rise=3 targ v(park_i)  val=$&lo rise=1
let overlap = (v(pre_n_i) lt hi) and (v(park_i) gt lo)
let overlap_max = vecmax(overlap)

meas tran i_cc_avg avg i(vcc) from=900n to=1u
let i_leak_na = -i_cc_avg * 1e9

let ps = 1e12
let p_worst = worst_delay * ps
let p_pre_fall = d_pre_n_fall * ps
let p_pre_fall2 = d_pre_n_fall2 * ps
let p_pre_rise = d_pre_n_rise * ps
let p_park_fall = d_park_fall * ps
let p_park_rise = d_park_rise * ps
let p_rwl15 = t_rwl15 * ps
let p_wwl5 = t_wwl5 * ps
let p_if_r = t_idle_fall_read * ps
let p_ir_r = t_idle_rise_read * ps
let p_if_w = t_idle_fall_write * ps
let p_ir_w = t_idle_rise_write * ps
let p_m_rwl = m_rwl_read * ps
let p_m_wwl = m_wwl_write * ps
let p_gap_make = gap_make * ps
let p_gap_break = gap_break * ps
echo "RESULT buffer_delay_worst_ps  $&p_worst"
echo "RESULT pre_n_fall_parked_ps   $&p_pre_fall"
echo "RESULT pre_n_fall_ps          $&p_pre_fall2"
echo "RESULT pre_n_rise_ps          $&p_pre_rise"
echo "RESULT park_fall_ps           $&p_park_fall"
echo "RESULT park_rise_ps           $&p_park_rise"
echo "RESULT rwl15_from_rwl_en_ps   $&p_rwl15"
echo "RESULT wwl5_from_wwl_en_ps    $&p_wwl5"
echo "RESULT idle_fall_read_ps      $&p_if_r"
echo "RESULT idle_rise_read_ps      $&p_ir_r"
echo "RESULT idle_fall_write_ps     $&p_if_w"
echo "RESULT idle_rise_write_ps     $&p_ir_w"
echo "RESULT idle_after_rwl10_ps    $&p_m_rwl"
echo "RESULT idle_after_wwl10_ps    $&p_m_wwl"
echo "RESULT idle_between_v         $&idle_between"
echo "RESULT idle_standby_v         $&idle_standby"
echo "RESULT gap_make_ps            $&p_gap_make"
echo "RESULT gap_break_ps           $&p_gap_break"
echo "RESULT overlap_max            $&overlap_max"
echo "RESULT i_standby_cc_na        $&i_leak_na"
.endc
.end
