* ------------------------------------------------------------------
* decoder_check.sp: one-hot decode, settling and standby current
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd = 1.8
.temp 27
.option method=gear

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_decoder.spice
.include ../../build/spice/zapsram8_wl_driver.spice

* ------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------
VDEC VDD_DEC 0 {vdd}
VWL  VDD_WL  0 {vdd}
VBUF VDD_BUF 0 {vdd}

* Addresses 0 to 15 for 10 ns each from t = 0, then 0 from 160 ns to the end
VA0 IN_A0 0 pwl(0 0 10n 0 10.05n {vdd} 20n {vdd} 20.05n 0 30n 0 30.05n {vdd} 40n {vdd} 40.05n 0
+ 50n 0 50.05n {vdd} 60n {vdd} 60.05n 0 70n 0 70.05n {vdd} 80n {vdd} 80.05n 0 90n 0 90.05n {vdd}
+ 100n {vdd} 100.05n 0 110n 0 110.05n {vdd} 120n {vdd} 120.05n 0 130n 0 130.05n {vdd}
+ 140n {vdd} 140.05n 0 150n 0 150.05n {vdd} 160n {vdd} 160.05n 0)
VA1 IN_A1 0 pwl(0 0 20n 0 20.05n {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 80n {vdd} 80.05n 0
+ 100n 0 100.05n {vdd} 120n {vdd} 120.05n 0 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0)
VA2 IN_A2 0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0 120n 0 120.05n {vdd} 160n {vdd} 160.05n 0)
VA3 IN_A3 0 pwl(0 0 80n 0 80.05n {vdd} 160n {vdd} 160.05n 0)
XBA0 IN_A0 0 0 VDD_BUF VDD_BUF A0 sky130_fd_sc_hd__buf_2
XBA1 IN_A1 0 0 VDD_BUF VDD_BUF A1 sky130_fd_sc_hd__buf_2
XBA2 IN_A2 0 0 VDD_BUF VDD_BUF A2 sky130_fd_sc_hd__buf_2
XBA3 IN_A3 0 0 VDD_BUF VDD_BUF A3 sky130_fd_sc_hd__buf_2
CA0 A0 0 5f
CA1 A1 0 5f
CA2 A2 0 5f
CA3 A3 0 5f

* ------------------------------------------------------------------
* Decoder loaded by 16 wordline drivers, enables off
* ------------------------------------------------------------------
XDEC A0 A1 A2 A3 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15
+ VDD_DEC 0 zapsram8_decoder
XWL0  SEL0  0 0 RWL0  WWL0  VDD_WL 0 zapsram8_wl_driver
XWL1  SEL1  0 0 RWL1  WWL1  VDD_WL 0 zapsram8_wl_driver
XWL2  SEL2  0 0 RWL2  WWL2  VDD_WL 0 zapsram8_wl_driver
XWL3  SEL3  0 0 RWL3  WWL3  VDD_WL 0 zapsram8_wl_driver
XWL4  SEL4  0 0 RWL4  WWL4  VDD_WL 0 zapsram8_wl_driver
XWL5  SEL5  0 0 RWL5  WWL5  VDD_WL 0 zapsram8_wl_driver
XWL6  SEL6  0 0 RWL6  WWL6  VDD_WL 0 zapsram8_wl_driver
XWL7  SEL7  0 0 RWL7  WWL7  VDD_WL 0 zapsram8_wl_driver
XWL8  SEL8  0 0 RWL8  WWL8  VDD_WL 0 zapsram8_wl_driver
XWL9  SEL9  0 0 RWL9  WWL9  VDD_WL 0 zapsram8_wl_driver
XWL10 SEL10 0 0 RWL10 WWL10 VDD_WL 0 zapsram8_wl_driver
XWL11 SEL11 0 0 RWL11 WWL11 VDD_WL 0 zapsram8_wl_driver
XWL12 SEL12 0 0 RWL12 WWL12 VDD_WL 0 zapsram8_wl_driver
XWL13 SEL13 0 0 RWL13 WWL13 VDD_WL 0 zapsram8_wl_driver
XWL14 SEL14 0 0 RWL14 WWL14 VDD_WL 0 zapsram8_wl_driver
XWL15 SEL15 0 0 RWL15 WWL15 VDD_WL 0 zapsram8_wl_driver

* ------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------
.control
save v(vdd_dec) v(a0) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9)
+ v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) i(vdec)
tran 10p 1u 0 2n
let vdd = v(vdd_dec)[0]
let hi = 0.9 * vdd
let lo = 0.1 * vdd
let mid = 0.5 * vdd

* One-hot at the end of each address and in standby
let errors = 0
let step = 0
while step < 17
  let address = step
  let ts = 10n * step + 9n
  if step = 16
    let address = 0
    let ts = 995n
  end
  let row = 0
  while row < 16
    let s = -1
    meas tran s find v(sel$&row) at=$&ts
    if row = address
      if s < hi
        let errors = errors + 1
      end
    else
      if s > lo
        let errors = errors + 1
      end
    end
    let row = row + 1
  end
  let step = step + 1
end

* Settling from A0 at 50% to the new SEL above 90% and the old one below 10%
let settle_worst = 0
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
  meas tran t_rise trig v(a0) val=$&mid cross=$&step targ v(sel$&new) val=$&hi rise=1 td=$&t0
  meas tran t_fall trig v(a0) val=$&mid cross=$&step targ v(sel$&old) val=$&lo fall=1 td=$&t0
  if t_rise < 0
    let errors = errors + 1
  end
  if t_fall < 0
    let errors = errors + 1
  end
  let settle_worst = max(settle_worst, max(t_rise, t_fall))
  let step = step + 1
end

meas tran i_dec_avg avg i(vdec) from=900n to=1u
let i_leak_na = -i_dec_avg * 1e9
let settle_ps = settle_worst * 1e12
echo "RESULT onehot_errors      $&errors"
echo "RESULT settle_worst_ps    $&settle_ps"
echo "RESULT i_standby_dec_na   $&i_leak_na"
.endc
.end
