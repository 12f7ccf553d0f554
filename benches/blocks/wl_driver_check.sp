* ------------------------------------------------------------------
* wl_driver_check.sp: wordline rise, fall and standby current
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
.option method=gear

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_decoder.spice
.include ../../build/spice/zapsram8_wl_driver.spice

* ------------------------------------------------------------------
* Row loads
* ------------------------------------------------------------------
.subckt gates_lvt G VSS
X0  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X1  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X2  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X3  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X4  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X5  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X6  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X7  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X8  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X9  VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X10 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X11 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X12 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X13 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X14 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
X15 VSS G VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends

.subckt gates_std G VSS
X0  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X1  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X2  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X3  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X4  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X5  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X6  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X7  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X8  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X9  VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X10 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X11 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X12 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X13 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X14 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X15 VSS G VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends

* Row 15: 16 read-buffer gates and 32 access gates, each line with 10 fF of wire
.subckt row SEL RWL_EN WWL_EN RWL WWL VDD VSS
XD  SEL RWL_EN WWL_EN RWL WWL VDD VSS zapsram8_wl_driver
XR  RWL VSS gates_lvt
XW0 WWL VSS gates_std
XW1 WWL VSS gates_std
CR  RWL VSS 10f
CW  WWL VSS 10f
.ends

* Rows 0 to 14 stay low, so a lumped estimate of the same load is enough there
.subckt row_lumped SEL RWL_EN WWL_EN RWL WWL VDD VSS
XD  SEL RWL_EN WWL_EN RWL WWL VDD VSS zapsram8_wl_driver
CR  RWL VSS 26f
CW  WWL VSS 42f
.ends

* ------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------
VWL  VDD_WL  0 {vdd}
VDEC VDD_DEC 0 {vdd}
VBUF VDD_BUF 0 {vdd}

* Address 15 for the access, then 0 for standby
VA0 IN_A0 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
VA1 IN_A1 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
VA2 IN_A2 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
VA3 IN_A3 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
XBA0 IN_A0 0 0 VDD_BUF VDD_BUF A0 sky130_fd_sc_hd__buf_2
XBA1 IN_A1 0 0 VDD_BUF VDD_BUF A1 sky130_fd_sc_hd__buf_2
XBA2 IN_A2 0 0 VDD_BUF VDD_BUF A2 sky130_fd_sc_hd__buf_2
XBA3 IN_A3 0 0 VDD_BUF VDD_BUF A3 sky130_fd_sc_hd__buf_2

* The enables carry 16 rows, so a buf_8 stands in for core_ctrl's last stage
VRE IN_RWL_EN 0 pwl(0 0 3n 0  3.05n {vdd}  7n {vdd}  7.05n 0)
VWE IN_WWL_EN 0 pwl(0 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0)
XBRE IN_RWL_EN 0 0 VDD_BUF VDD_BUF RWL_EN sky130_fd_sc_hd__buf_8
XBWE IN_WWL_EN 0 0 VDD_BUF VDD_BUF WWL_EN sky130_fd_sc_hd__buf_8
CRE RWL_EN 0 10f
CWE WWL_EN 0 10f

* ------------------------------------------------------------------
* Decoder and 16 rows
* ------------------------------------------------------------------
XDEC A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD_DEC 0 zapsram8_decoder
XROW0  SEL0  RWL_EN WWL_EN RWL0  WWL0  VDD_WL 0 row_lumped
XROW1  SEL1  RWL_EN WWL_EN RWL1  WWL1  VDD_WL 0 row_lumped
XROW2  SEL2  RWL_EN WWL_EN RWL2  WWL2  VDD_WL 0 row_lumped
XROW3  SEL3  RWL_EN WWL_EN RWL3  WWL3  VDD_WL 0 row_lumped
XROW4  SEL4  RWL_EN WWL_EN RWL4  WWL4  VDD_WL 0 row_lumped
XROW5  SEL5  RWL_EN WWL_EN RWL5  WWL5  VDD_WL 0 row_lumped
XROW6  SEL6  RWL_EN WWL_EN RWL6  WWL6  VDD_WL 0 row_lumped
XROW7  SEL7  RWL_EN WWL_EN RWL7  WWL7  VDD_WL 0 row_lumped
XROW8  SEL8  RWL_EN WWL_EN RWL8  WWL8  VDD_WL 0 row_lumped
XROW9  SEL9  RWL_EN WWL_EN RWL9  WWL9  VDD_WL 0 row_lumped
XROW10 SEL10 RWL_EN WWL_EN RWL10 WWL10 VDD_WL 0 row_lumped
XROW11 SEL11 RWL_EN WWL_EN RWL11 WWL11 VDD_WL 0 row_lumped
XROW12 SEL12 RWL_EN WWL_EN RWL12 WWL12 VDD_WL 0 row_lumped
XROW13 SEL13 RWL_EN WWL_EN RWL13 WWL13 VDD_WL 0 row_lumped
XROW14 SEL14 RWL_EN WWL_EN RWL14 WWL14 VDD_WL 0 row_lumped
XROW15 SEL15 RWL_EN WWL_EN RWL15 WWL15 VDD_WL 0 row

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
save v(vdd_wl) v(rwl_en) v(wwl_en) v(sel15) v(rwl15) v(wwl15) v(rwl14) v(wwl14) v(rwl7) v(wwl7) v(rwl0) v(wwl0) i(vwl)
tran 10p 1u 0 2n
let vdd = v(vdd_wl)[0]
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd

meas tran t_rwl_rise trig v(rwl_en) val=$&mid rise=1 targ v(rwl15) val=$&hi rise=1
meas tran t_wwl_rise trig v(wwl_en) val=$&mid rise=1 targ v(wwl15) val=$&hi rise=1
meas tran t_rwl_fall trig v(rwl_en) val=$&mid fall=1 targ v(rwl15) val=$&lo fall=1
meas tran t_wwl_fall trig v(wwl_en) val=$&mid fall=1 targ v(wwl15) val=$&lo fall=1

* Unselected rows must stay off through both enables
meas tran rwl14_peak max v(rwl14) from=0 to=20n
meas tran wwl14_peak max v(wwl14) from=0 to=20n
meas tran rwl7_peak  max v(rwl7)  from=0 to=20n
meas tran wwl7_peak  max v(wwl7)  from=0 to=20n
meas tran rwl0_peak  max v(rwl0)  from=0 to=20n
meas tran wwl0_peak  max v(wwl0)  from=0 to=20n
meas tran i_wl_avg   avg i(vwl)   from=900n to=1u

let unselected_peak = max(max(max(rwl14_peak, wwl14_peak), max(rwl7_peak, wwl7_peak)), max(rwl0_peak, wwl0_peak))
let i_leak_na = -i_wl_avg * 1e9
let t_rwl_rise_ps = t_rwl_rise * 1e12
let t_wwl_rise_ps = t_wwl_rise * 1e12
let t_rwl_fall_ps = t_rwl_fall * 1e12
let t_wwl_fall_ps = t_wwl_fall * 1e12
echo "RESULT t_rwl_rise_ps      $&t_rwl_rise_ps"
echo "RESULT t_wwl_rise_ps      $&t_wwl_rise_ps"
echo "RESULT t_rwl_fall_ps      $&t_rwl_fall_ps"
echo "RESULT t_wwl_fall_ps      $&t_wwl_fall_ps"
echo "RESULT unselected_peak_v  $&unselected_peak"
echo "RESULT i_standby_16wl_na  $&i_leak_na"
.endc
.end
