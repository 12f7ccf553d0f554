* ------------------------------------------------------------------
* row_check.sp: predecoder and row slices against the decoder
* ------------------------------------------------------------------
* Settling is judged at ss. The standby comparison that counts runs with
* these three lines set to ff, 1.98 V and 85 C.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd = 1.5
.temp -40
.option method=trap

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_decoder.spice
.include ../../build/spice/zapsram8_wl_driver.spice
.include ../../build/spice/zapsram8_predecoder.spice
.include ../../build/spice/zapsram8_row.spice

* Each predecoded line carries its spine through the 16 row slices, 65 um
* of metal 2 that the slice's extraction puts at 17 to 22 fF.
.param c_line = 22f

* ------------------------------------------------------------------
* Row loads
* ------------------------------------------------------------------
* The enables stay low, so a lumped estimate of each row's load is enough
.subckt old_row SEL VDD VSS
XD  SEL VSS VSS RWL WWL VDD VSS zapsram8_wl_driver
CR  RWL VSS 26f
CW  WWL VSS 42f
.ends

.subckt new_row PL_N PH_N VDD VSS
XR  PL_N PH_N VSS VSS RWL WWL VDD VSS zapsram8_row
CR  RWL VSS 26f
CW  WWL VSS 42f
.ends

* ------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------
VOLD VDD_OLD 0 {vdd}
VNEW VDD_NEW 0 {vdd}
VBUF VDD_BUF 0 {vdd}

* Addresses 0 to 15 for 10 ns each from t = 0, then 0
VA0 IN_A0 0 dc 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0
+ 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd}
+ 100n {vdd} 100.05n 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0 130n 0 130.05n {vdd}
+ 140n {vdd} 140.05n 0 150n 0 150.05n {vdd} 160n {vdd} 160.05n 0)
VA1 IN_A1 0 dc 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0
+ 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0)
VA2 IN_A2 0 dc 0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0 120n 0 120.05n {vdd} 160n {vdd} 160.05n 0)
VA3 IN_A3 0 dc 0 pwl(0 0 80n 0 80.05n {vdd} 160n {vdd} 160.05n 0)

* One set of kit buffers for each decoder, so neither loads the other's inputs
XOA0 IN_A0 0 0 VDD_BUF VDD_BUF OA0 sky130_fd_sc_hd__buf_2
XOA1 IN_A1 0 0 VDD_BUF VDD_BUF OA1 sky130_fd_sc_hd__buf_2
XOA2 IN_A2 0 0 VDD_BUF VDD_BUF OA2 sky130_fd_sc_hd__buf_2
XOA3 IN_A3 0 0 VDD_BUF VDD_BUF OA3 sky130_fd_sc_hd__buf_2
XNA0 IN_A0 0 0 VDD_BUF VDD_BUF NA0 sky130_fd_sc_hd__buf_2
XNA1 IN_A1 0 0 VDD_BUF VDD_BUF NA1 sky130_fd_sc_hd__buf_2
XNA2 IN_A2 0 0 VDD_BUF VDD_BUF NA2 sky130_fd_sc_hd__buf_2
XNA3 IN_A3 0 0 VDD_BUF VDD_BUF NA3 sky130_fd_sc_hd__buf_2
COA0 OA0 0 5f
COA1 OA1 0 5f
COA2 OA2 0 5f
COA3 OA3 0 5f
CNA0 NA0 0 5f
CNA1 NA1 0 5f
CNA2 NA2 0 5f
CNA3 NA3 0 5f

* ------------------------------------------------------------------
* Present decoder with 16 wordline drivers
* ------------------------------------------------------------------
XDEC OA0 OA1 OA2 OA3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD_OLD 0 zapsram8_decoder
XOLD0  SEL0  VDD_OLD 0 old_row
XOLD1  SEL1  VDD_OLD 0 old_row
XOLD2  SEL2  VDD_OLD 0 old_row
XOLD3  SEL3  VDD_OLD 0 old_row
XOLD4  SEL4  VDD_OLD 0 old_row
XOLD5  SEL5  VDD_OLD 0 old_row
XOLD6  SEL6  VDD_OLD 0 old_row
XOLD7  SEL7  VDD_OLD 0 old_row
XOLD8  SEL8  VDD_OLD 0 old_row
XOLD9  SEL9  VDD_OLD 0 old_row
XOLD10 SEL10 VDD_OLD 0 old_row
XOLD11 SEL11 VDD_OLD 0 old_row
XOLD12 SEL12 VDD_OLD 0 old_row
XOLD13 SEL13 VDD_OLD 0 old_row
XOLD14 SEL14 VDD_OLD 0 old_row
XOLD15 SEL15 VDD_OLD 0 old_row

* ------------------------------------------------------------------
* Predecoder with 16 row slices
* ------------------------------------------------------------------
XPRE NA0 NA1 NA2 NA3 PL_N0 PL_N1 PL_N2 PL_N3 PH_N0 PH_N1 PH_N2 PH_N3 VDD_NEW 0 zapsram8_predecoder
CPL0 PL_N0 0 {c_line}
CPL1 PL_N1 0 {c_line}
CPL2 PL_N2 0 {c_line}
CPL3 PL_N3 0 {c_line}
CPH0 PH_N0 0 {c_line}
CPH1 PH_N1 0 {c_line}
CPH2 PH_N2 0 {c_line}
CPH3 PH_N3 0 {c_line}
XNEW0  PL_N0 PH_N0 VDD_NEW 0 new_row
XNEW1  PL_N1 PH_N0 VDD_NEW 0 new_row
XNEW2  PL_N2 PH_N0 VDD_NEW 0 new_row
XNEW3  PL_N3 PH_N0 VDD_NEW 0 new_row
XNEW4  PL_N0 PH_N1 VDD_NEW 0 new_row
XNEW5  PL_N1 PH_N1 VDD_NEW 0 new_row
XNEW6  PL_N2 PH_N1 VDD_NEW 0 new_row
XNEW7  PL_N3 PH_N1 VDD_NEW 0 new_row
XNEW8  PL_N0 PH_N2 VDD_NEW 0 new_row
XNEW9  PL_N1 PH_N2 VDD_NEW 0 new_row
XNEW10 PL_N2 PH_N2 VDD_NEW 0 new_row
XNEW11 PL_N3 PH_N2 VDD_NEW 0 new_row
XNEW12 PL_N0 PH_N3 VDD_NEW 0 new_row
XNEW13 PL_N1 PH_N3 VDD_NEW 0 new_row
XNEW14 PL_N2 PH_N3 VDD_NEW 0 new_row
XNEW15 PL_N3 PH_N3 VDD_NEW 0 new_row

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
save v(vdd_old) v(oa0) v(na0) i(vold) i(vnew)
+ v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
+ v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)
+ v(xnew0.xr.sel) v(xnew1.xr.sel) v(xnew2.xr.sel) v(xnew3.xr.sel) v(xnew4.xr.sel) v(xnew5.xr.sel)
+ v(xnew6.xr.sel) v(xnew7.xr.sel) v(xnew8.xr.sel) v(xnew9.xr.sel) v(xnew10.xr.sel) v(xnew11.xr.sel)
+ v(xnew12.xr.sel) v(xnew13.xr.sel) v(xnew14.xr.sel) v(xnew15.xr.sel)
tran 10p 200n 0 50p
let slice0 = v(xnew0.xr.sel)
let slice1 = v(xnew1.xr.sel)
let slice2 = v(xnew2.xr.sel)
let slice3 = v(xnew3.xr.sel)
let slice4 = v(xnew4.xr.sel)
let slice5 = v(xnew5.xr.sel)
let slice6 = v(xnew6.xr.sel)
let slice7 = v(xnew7.xr.sel)
let slice8 = v(xnew8.xr.sel)
let slice9 = v(xnew9.xr.sel)
let slice10 = v(xnew10.xr.sel)
let slice11 = v(xnew11.xr.sel)
let slice12 = v(xnew12.xr.sel)
let slice13 = v(xnew13.xr.sel)
let slice14 = v(xnew14.xr.sel)
let slice15 = v(xnew15.xr.sel)
let vdd = v(vdd_old)[0]
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd

* Settling from A0 at 50% to the new select above 90% and the old one
* below 10%, for both decoders over the 16 address steps
let errors = 0
let settle_old = 0
let settle_new = 0
let step = 1
while step < 17
  let new = step
  let old = step - 1
  if step = 16
    let new = 0
  end
  let t0 = 10n * step - 1n
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v(oa0) val=$&mid cross=$&step targ v(sel$&new) val=$&hi rise=1 td=$&t0
  meas tran t_fall trig v(oa0) val=$&mid cross=$&step targ v(sel$&old) val=$&lo fall=1 td=$&t0
  if t_rise < 0
    let errors = errors + 1
  end
  if t_fall < 0
    let errors = errors + 1
  end
  let settle_old = max(settle_old, max(t_rise, t_fall))
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise trig v(na0) val=$&mid cross=$&step targ slice$&new val=$&hi rise=1 td=$&t0
  meas tran t_fall trig v(na0) val=$&mid cross=$&step targ slice$&old val=$&lo fall=1 td=$&t0
  if t_rise < 0
    let errors = errors + 1
  end
  if t_fall < 0
    let errors = errors + 1
  end
  let settle_new = max(settle_new, max(t_rise, t_fall))
  let step = step + 1
end

* Every select of the slices equal to the decoder's at the end of each step
let step = 0
while step < 16
  let ts = 10n * step + 9n
  let row = 0
  while row < 16
    let s_old = -1
    let s_new = -1
    meas tran s_old find v(sel$&row) at=$&ts
    meas tran s_new find slice$&row at=$&ts
    if abs(s_old - s_new) > mid
      let errors = errors + 1
    end
    let row = row + 1
  end
  let step = step + 1
end

let settle_old_ps = settle_old * 1e12
let settle_new_ps = settle_new * 1e12
echo "RESULT errors               $&errors"
echo "RESULT settle_decoder_ps    $&settle_old_ps"
echo "RESULT settle_rows_ps       $&settle_new_ps"

* Standby current of each, the worst over the 16 addresses at the
* operating point, because a transient leaves stack nodes charged for
* microseconds
set high = "$&vdd"
set leak_old = 0
set leak_new = 0
foreach a3 0 $high
  foreach a2 0 $high
    alter va3 dc = $a3
    alter va2 dc = $a2
    dc va0 0 $high $high va1 0 $high $high
    let i_old = vecmax(-i(vold)) * 1e9
    let i_new = vecmax(-i(vnew)) * 1e9
    if i_old > $leak_old
      set leak_old = "$&i_old"
    end
    if i_new > $leak_new
      set leak_new = "$&i_new"
    end
    destroy
  end
end
echo "RESULT i_standby_decoder_na $leak_old"
echo "RESULT i_standby_rows_na    $leak_new"
.endc
.end
