* ------------------------------------------------------------------
* replica_bitline.sp: replica bitline fall on the drawn array
* ------------------------------------------------------------------
.include ../../build/spice/zapsram8_wl_driver.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------
* Precharge holds every read bitline high until 4 ns; the replica read
* wordline rises through the replica wordline driver at 5 ns.
vdd   vdd   0 {vdd}
vin_pre_n  in_pre_n  0 pwl(0 0 4n 0 4.1n {vdd})
vin_rwl_en in_rwl_en 0 pwl(0 0 5n 0 5.1n {vdd})
xbuffer_pre_n  in_pre_n  0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_4
xbuffer_rwl_en in_rwl_en 0 0 vdd vdd rwl_en sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Replica wordline driver, array and replica detector
* ------------------------------------------------------------------
* The driver is core_ctrl's, with its select tied high and the write
* wordline enable low. The data rows stay unselected.
xdriver vdd rwl_en 0 rwl_r wwl_r vdd 0 zapsram8_wl_driver

xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ rwl_r vdd vdd rbl_r pre_n 0 vdd vdd 0 zapsram8_array

* detector input pair, as drawn in core_ctrl
xdetect_p detect rbl_r vdd vdd sky130_fd_pr__pfet_01v8_hvt l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetect_n detect rbl_r 0   0   sky130_fd_pr__nfet_01v8     l=0.15 w=2    ad=0.58   as=0.58   pd=4.58 ps=4.58
cdetect detect 0 2f

.ic v(rbl_r)={vdd}

* ------------------------------------------------------------------
* Replica bitline fall, replica wordline at 50% to replica bitline at 50%
* ------------------------------------------------------------------
.save v(rwl_r) v(rbl_r)
.tran 5p 8n
.meas tran t_wordline  when v(rwl_r)={vdd/2} rise=1
.meas tran t_bitline   when v(rbl_r)={vdd/2} fall=1
.meas tran t_fall_ns   param='(t_bitline - t_wordline) * 1e9'
.end
