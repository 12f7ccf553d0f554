* ------------------------------------------------------------------
* wordline.sp: wordline delays on the drawn slice and array
* ------------------------------------------------------------------
.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------
* Row 15 is selected until 11 ns and row 0 after it. Each row gets a
* read from 4 or 14 ns and a write from 8 or 18 ns, with precharge off
* through each read.
vdd vdd 0 {vdd}

vin_pl_n0  in_pl_n0  0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
vin_pl_n1  in_pl_n1  0 {vdd}
vin_pl_n2  in_pl_n2  0 {vdd}
vin_pl_n3  in_pl_n3  0 pwl(0 0 11n 0 11.1n {vdd})
vin_ph_n0  in_ph_n0  0 pwl(0 {vdd} 11n {vdd} 11.1n 0)
vin_ph_n1  in_ph_n1  0 {vdd}
vin_ph_n2  in_ph_n2  0 {vdd}
vin_ph_n3  in_ph_n3  0 pwl(0 0 11n 0 11.1n {vdd})
vin_rwl_en in_rwl_en 0 pwl(0 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 14n 0 14.1n {vdd} 16n {vdd} 16.1n 0)
vin_wwl_en in_wwl_en 0 pwl(0 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0 18n 0 18.1n {vdd} 20n {vdd} 20.1n 0)
vin_pre_n  in_pre_n  0 pwl(0 0 3n 0 3.1n {vdd} 6.5n {vdd} 6.6n 0 13n 0 13.1n {vdd} 16.5n {vdd} 16.6n 0)

* The predecoded lines through the predecoder's stand-in, the enables
* through a buf_8 for core_ctrl's last stage
xbuffer_pl_n0  in_pl_n0  0 0 vdd vdd pl_n0  sky130_fd_sc_hd__buf_2
xbuffer_pl_n1  in_pl_n1  0 0 vdd vdd pl_n1  sky130_fd_sc_hd__buf_2
xbuffer_pl_n2  in_pl_n2  0 0 vdd vdd pl_n2  sky130_fd_sc_hd__buf_2
xbuffer_pl_n3  in_pl_n3  0 0 vdd vdd pl_n3  sky130_fd_sc_hd__buf_2
xbuffer_ph_n0  in_ph_n0  0 0 vdd vdd ph_n0  sky130_fd_sc_hd__buf_2
xbuffer_ph_n1  in_ph_n1  0 0 vdd vdd ph_n1  sky130_fd_sc_hd__buf_2
xbuffer_ph_n2  in_ph_n2  0 0 vdd vdd ph_n2  sky130_fd_sc_hd__buf_2
xbuffer_ph_n3  in_ph_n3  0 0 vdd vdd ph_n3  sky130_fd_sc_hd__buf_2
xbuffer_rwl_en in_rwl_en 0 0 vdd vdd rwl_en sky130_fd_sc_hd__buf_8
xbuffer_wwl_en in_wwl_en 0 0 vdd vdd wwl_en sky130_fd_sc_hd__buf_8
xbuffer_pre_n  in_pre_n  0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------
* Row slices and array
* ------------------------------------------------------------------
* The write bitlines hold a 1 for every column, so the write pairs load
* the write wordline as in a write; the replica row stays off.
xrows pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 rwl_en wwl_en
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd 0 zapsram8_rows

xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 rbl_r pre_n 0 vdd vdd 0 zapsram8_array

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.02n 22n
.save v(rwl_en) v(wwl_en) v(rwl0) v(rwl1) v(rwl4) v(rwl14) v(rwl15) v(wwl0) v(wwl1) v(wwl4) v(wwl14) v(wwl15)

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* Each wordline runs from its enable at 50% at the slice to the wordline
* at 50%. With capacitance alone the far end is the same node. The
* figures stand only if the wordlines of rows 1, 4 and 14, and of row 0
* or 15 while the other is selected, stay below 10% of VDD, and row 0's
* wordlines rise in their turn.
.csparam supply = {vdd}

.control
  run
  let half = supply / 2
  meas tran rwl_en_15  when v(rwl_en)=$&half rise=1
  meas tran rwl_15     when v(rwl15)=$&half rise=1
  meas tran wwl_en_15  when v(wwl_en)=$&half rise=1
  meas tran wwl_15     when v(wwl15)=$&half rise=1
  meas tran rwl_en_off when v(rwl_en)=$&half fall=1
  meas tran rwl_15_off when v(rwl15)=$&half fall=1
  meas tran rwl_en_0   when v(rwl_en)=$&half rise=2
  meas tran rwl_0      when v(rwl0)=$&half rise=1
  meas tran wwl_en_0   when v(wwl_en)=$&half rise=2
  meas tran wwl_0      when v(wwl0)=$&half rise=1
  meas tran peak_a     max v(rwl0)  from=0 to=11n
  meas tran peak_b     max v(wwl0)  from=0 to=11n
  meas tran peak_c     max v(rwl14) from=0 to=22n
  meas tran peak_d     max v(wwl14) from=0 to=22n
  meas tran peak_e     max v(rwl1)  from=0 to=22n
  meas tran peak_f     max v(wwl1)  from=0 to=22n
  meas tran peak_g     max v(rwl4)  from=0 to=22n
  meas tran peak_h     max v(wwl4)  from=0 to=22n
  meas tran peak_i     max v(rwl15) from=11.5n to=22n
  meas tran peak_j     max v(wwl15) from=11.5n to=22n
  let unselected_share = max(max(max(peak_a, peak_b), max(peak_c, peak_d)), max(max(peak_e, peak_f), max(max(peak_g, peak_h), max(peak_i, peak_j)))) / supply
  let t_rwl_row0_ns = (rwl_0 - rwl_en_0) * 1e9
  let t_wwl_row0_ns = (wwl_0 - wwl_en_0) * 1e9
  let t_rwl_off_ns  = (rwl_15_off - rwl_en_off) * 1e9
  print unselected_share t_rwl_row0_ns t_wwl_row0_ns t_rwl_off_ns
  if unselected_share < 0.1 & rwl_0 > 14n & wwl_0 > 18n
    let t_rwl_ns = (rwl_15 - rwl_en_15) * 1e9
    let t_wwl_ns = (wwl_15 - wwl_en_15) * 1e9
    print t_rwl_ns t_wwl_ns
  else
    echo "wordline.sp: an unselected wordline rose or row 0 stayed low, so no t_rwl_ns"
  end
.endc
.end
