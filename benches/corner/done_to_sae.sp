* ------------------------------------------------------------------
* done_to_sae.sp: read done to sense enable's fall on the drawn corner
* ------------------------------------------------------------------
.include ../include/outputs.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------
* One read: at 2 ns the controller releases precharge and raises the
* read wordline enable and sense enable together, at 4 ns the replica
* bitline falls, and at 8 ns the controller ends the access, well after
* done has ended SAE_I. The address stays 0 and no write runs.
vdd vdd 0 {vdd}

vin_pre_n  in_pre_n  0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)
vin_park   in_park   0 0
vin_rwl_en in_rwl_en 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)
vin_sae    in_sae    0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0)
vin_wwl_en in_wwl_en 0 0
vin_wde    in_wde    0 0
vin_rbl_r  in_rbl_r  0 pwl(0 {vdd} 4n {vdd} 4.05n 0 8.2n 0 8.25n {vdd})

* Every input through a sky130_fd_sc_hd buffer, as in the other
* benches, and the replica bitline through a buf_1 onto the 26 fF of a
* drawn bitline, so that the replica column's detector drives DETECT.
xbuffer_pre_n  in_pre_n  0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_2
xbuffer_park   in_park   0 0 vdd vdd park   sky130_fd_sc_hd__buf_2
xbuffer_rwl_en in_rwl_en 0 0 vdd vdd rwl_en sky130_fd_sc_hd__buf_2
xbuffer_sae    in_sae    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_2
xbuffer_wwl_en in_wwl_en 0 0 vdd vdd wwl_en sky130_fd_sc_hd__buf_2
xbuffer_wde    in_wde    0 0 vdd vdd wde    sky130_fd_sc_hd__buf_2
xbuffer_rbl_r  in_rbl_r  0 0 vdd vdd rbl_r  sky130_fd_sc_hd__buf_1
cbitline_r rbl_r 0 26f

* ------------------------------------------------------------------
* Corner and column slices
* ------------------------------------------------------------------
* SAE_I, WDE_I, DETECT and WBLB_R run into the column slices. The data
* bitlines stay precharged. PRE_N_I and PARK_I carry the core's 15 fF
* estimate of their climb to the precharge row; the row slices and the
* array are not loaded, so the enables' delays are for information.
xcorner pre_n park rwl_en sae wwl_en wde 0 0 0 0 detect wblb_r
+ pre_n_i park_i rwl_en_i sae_i wwl_en_i wde_i rwl_r done idle
+ pl_n0 pl_n1 pl_n2 pl_n3 ph_n0 ph_n1 ph_n2 ph_n3 vdd vdd 0 zapsram8_corner
cpre_n_i pre_n_i 0 15f
cpark_i  park_i  0 15f

xcolumns vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl_r
+ wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15
+ wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15
+ wbl_r wblb_r
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sae_i wde_i detect vdd 0 zapsram8_columns

.ic v(rbl_r)={vdd} v(detect)=0

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.01n 9n
.save v(pre_n) v(rwl_en) v(sae) v(pre_n_i) v(rwl_en_i) v(rwl_r) v(detect) v(sae_i) v(done) v(idle)

* ------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------
* The figure runs from DETECT at 50% rising to SAE_I at 50% falling at
* the corner's edge. It stands only if SAE_I and the replica wordline
* are above 90% of VDD before DETECT rises, DONE rises in the read, and
* SAE_I falls before the controller's SAE does.
.csparam supply = {vdd}

.control
  run
  let half = supply / 2
  let high = 0.9 * supply
  meas tran pre_n_rise    when v(pre_n)=$&half rise=1
  meas tran pre_n_i_rise  when v(pre_n_i)=$&half rise=1
  meas tran rwl_en_rise   when v(rwl_en)=$&half rise=1
  meas tran rwl_en_i_rise when v(rwl_en_i)=$&half rise=1
  meas tran detect_rise   when v(detect)=$&half rise=1
  meas tran sae_i_fall    when v(sae_i)=$&half fall=1
  meas tran sae_fall      when v(sae)=$&half fall=1
  meas tran sae_i_before  find v(sae_i) at=3.9n
  meas tran rwl_r_before  find v(rwl_r) at=3.9n
  meas tran done_peak     max v(done) from=4n to=8n
  let t_pre_n_i_ns  = (pre_n_i_rise - pre_n_rise) * 1e9
  let t_rwl_en_i_ns = (rwl_en_i_rise - rwl_en_rise) * 1e9
  print t_pre_n_i_ns t_rwl_en_i_ns
  if sae_i_before > high & rwl_r_before > high & done_peak > high & sae_i_fall > detect_rise & sae_i_fall < sae_fall
    let t_done_to_sae_ns = (sae_i_fall - detect_rise) * 1e9
    print t_done_to_sae_ns
  else
    echo "done_to_sae.sp: SAE_I or the replica wordline was not up before DETECT, DONE did not rise or SAE fell first, so no t_done_to_sae_ns"
  end
.endc
.end
