* ------------------------------------------------------------------
* clock_to_q.sp: sense enable to Q on the drawn column slices
* ------------------------------------------------------------------
.include ../../build/spice/zapsram8_wl_driver.spice
.include ../include/outputs.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------
* Three reads at 10, 20 and 30 ns: row 14 (zeros), row 15 (ones) and
* row 14 again. Precharge is off, the wordlines and the replica
* wordline are up and SAE is high for 3 ns of each read, longer than
* the slowest bitline needs at ss, so SO has settled before SAE falls.
vdd vdd 0 {vdd}

vin_pre_n  in_pre_n  0 pwl(0 0 10n 0 10.05n {vdd} 13.5n {vdd} 13.55n 0
+                          20n 0 20.05n {vdd} 23.5n {vdd} 23.55n 0
+                          30n 0 30.05n {vdd} 33.5n {vdd} 33.55n 0)
vin_sae    in_sae    0 pwl(0 0 10.1n 0 10.15n {vdd} 13n {vdd} 13.05n 0
+                          20.1n 0 20.15n {vdd} 23n {vdd} 23.05n 0
+                          30.1n 0 30.15n {vdd} 33n {vdd} 33.05n 0)
vin_rwl_14 in_rwl_14 0 pwl(0 0 10.1n 0 10.15n {vdd} 13n {vdd} 13.05n 0
+                          30.1n 0 30.15n {vdd} 33n {vdd} 33.05n 0)
vin_rwl_15 in_rwl_15 0 pwl(0 0 20.1n 0 20.15n {vdd} 23n {vdd} 23.05n 0)
vin_rwl_r  in_rwl_r  0 pwl(0 0 10.1n 0 10.15n {vdd} 13n {vdd} 13.05n 0
+                          20.1n 0 20.15n {vdd} 23n {vdd} 23.05n 0
+                          30.1n 0 30.15n {vdd} 33n {vdd} 33.05n 0)

* The enables through a buf_8 for core_ctrl's last stage, precharge
* through a buf_4 as in the array's bench
xbuffer_pre_n  in_pre_n  0 0 vdd vdd pre_n    sky130_fd_sc_hd__buf_4
xbuffer_sae    in_sae    0 0 vdd vdd sae      sky130_fd_sc_hd__buf_8
xbuffer_rwl_14 in_rwl_14 0 0 vdd vdd rwl_en14 sky130_fd_sc_hd__buf_8
xbuffer_rwl_15 in_rwl_15 0 0 vdd vdd rwl_en15 sky130_fd_sc_hd__buf_8
xbuffer_rwl_r  in_rwl_r  0 0 vdd vdd rwl_en_r sky130_fd_sc_hd__buf_8

* ------------------------------------------------------------------
* Wordline drivers, array and column slices
* ------------------------------------------------------------------
* Rows 14 and 15 and the replica row are driven by the wordline block
* with its select tied high; the other wordlines and every write
* wordline stay low. The write drivers hold both write bitlines at VSS
* with WDE low.
xdriver14 vdd rwl_en14 0 rwl14 wwl14 vdd 0 zapsram8_wl_driver
xdriver15 vdd rwl_en15 0 rwl15 wwl15 vdd 0 zapsram8_wl_driver
xdriver_r vdd rwl_en_r 0 rwl_r wwl_r vdd 0 zapsram8_wl_driver

xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wwl14 wwl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl14 rwl15
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rwl_r wbl_r wblb_r rbl_r pre_n 0 vdd vdd 0 zapsram8_array

xcolumns rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 rbl_r
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ wbl_r wblb_r
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sae 0 detect vdd 0 zapsram8_columns

* row 15 stores ones and row 14 zeros
.ic v(xarray.q15_0)={vdd}  v(xarray.qb15_0)=0  v(xarray.q14_0)=0  v(xarray.qb14_0)={vdd}
.ic v(xarray.q15_1)={vdd}  v(xarray.qb15_1)=0  v(xarray.q14_1)=0  v(xarray.qb14_1)={vdd}
.ic v(xarray.q15_2)={vdd}  v(xarray.qb15_2)=0  v(xarray.q14_2)=0  v(xarray.qb14_2)={vdd}
.ic v(xarray.q15_3)={vdd}  v(xarray.qb15_3)=0  v(xarray.q14_3)=0  v(xarray.qb14_3)={vdd}
.ic v(xarray.q15_4)={vdd}  v(xarray.qb15_4)=0  v(xarray.q14_4)=0  v(xarray.qb14_4)={vdd}
.ic v(xarray.q15_5)={vdd}  v(xarray.qb15_5)=0  v(xarray.q14_5)=0  v(xarray.qb14_5)={vdd}
.ic v(xarray.q15_6)={vdd}  v(xarray.qb15_6)=0  v(xarray.q14_6)=0  v(xarray.qb14_6)={vdd}
.ic v(xarray.q15_7)={vdd}  v(xarray.qb15_7)=0  v(xarray.q14_7)=0  v(xarray.qb14_7)={vdd}
.ic v(xarray.q15_8)={vdd}  v(xarray.qb15_8)=0  v(xarray.q14_8)=0  v(xarray.qb14_8)={vdd}
.ic v(xarray.q15_9)={vdd}  v(xarray.qb15_9)=0  v(xarray.q14_9)=0  v(xarray.qb14_9)={vdd}
.ic v(xarray.q15_10)={vdd} v(xarray.qb15_10)=0 v(xarray.q14_10)=0 v(xarray.qb14_10)={vdd}
.ic v(xarray.q15_11)={vdd} v(xarray.qb15_11)=0 v(xarray.q14_11)=0 v(xarray.qb14_11)={vdd}
.ic v(xarray.q15_12)={vdd} v(xarray.qb15_12)=0 v(xarray.q14_12)=0 v(xarray.qb14_12)={vdd}
.ic v(xarray.q15_13)={vdd} v(xarray.qb15_13)=0 v(xarray.q14_13)=0 v(xarray.qb14_13)={vdd}
.ic v(xarray.q15_14)={vdd} v(xarray.qb15_14)=0 v(xarray.q14_14)=0 v(xarray.qb14_14)={vdd}
.ic v(xarray.q15_15)={vdd} v(xarray.qb15_15)=0 v(xarray.q14_15)=0 v(xarray.qb14_15)={vdd}

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.02n 40n
.save v(sae) v(q15) v(q0) v(rbl15) v(rbl_r) v(detect) v(rwl15)

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* Each figure runs from SAE at 50% falling at the slice to Q15 at 90%
* of VDD rising, or at 10% of VDD falling, on the extracted Q wire and
* 10 fF. The figures stand only if column 15 and column 0 read 0, 1
* and 0, and Q stays out of the middle half of the supply in each read
* until SAE falls.
.csparam supply = {vdd}

.control
  run
  let half = supply / 2
  let high = 0.9 * supply
  let low  = 0.1 * supply
  meas tran sae_one    when v(sae)=$&half fall=2
  meas tran sae_zero   when v(sae)=$&half fall=3
  meas tran q_rise     when v(q15)=$&high rise=1 td=20n
  meas tran q_fall     when v(q15)=$&low  fall=1 td=30n
  meas tran rbl_fall   when v(rbl_r)=$&half fall=2
  meas tran detect     when v(detect)=$&half rise=2
  meas tran q15_zero_a find v(q15) at=19.5n
  meas tran q15_one    find v(q15) at=29.5n
  meas tran q15_zero_b find v(q15) at=39.5n
  meas tran q0_zero_a  find v(q0) at=19.5n
  meas tran q0_one     find v(q0) at=29.5n
  meas tran q0_zero_b  find v(q0) at=39.5n
  meas tran q15_peak_b max v(q15) from=19.5n to=$&sae_one
  meas tran q15_dip_c  min v(q15) from=29.5n to=$&sae_zero
  let t_detector_ns = (detect - rbl_fall) * 1e9
  print t_detector_ns
  let zero_peak      = max(max(q15_zero_a, q15_zero_b), max(q0_zero_a, q0_zero_b))
  let one_least      = min(q15_one, q0_one)
  let quarter        = 0.25 * supply
  let three_quarters = 0.75 * supply
  if zero_peak < low & one_least > high & q15_peak_b < quarter & q15_dip_c > three_quarters
    let t_clock_to_q_ns      = (q_rise - sae_one) * 1e9
    let t_clock_to_q_zero_ns = (q_fall - sae_zero) * 1e9
    print t_clock_to_q_ns t_clock_to_q_zero_ns
  else
    echo "clock_to_q.sp: a column read the wrong value or Q moved before SAE fell, so no t_clock_to_q_ns"
  end
.endc
.end
