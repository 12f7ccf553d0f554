* ------------------------------------------------------------------
* read_margin.sp: data sense against the replica detector
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice

.param vdd = 1.8

* ------------------------------------------------------------------
* Supplies and control inputs
* ------------------------------------------------------------------
* Precharge until 5 ns, then one read of row 15. RWL_EN and SAE rise
* together, as the controller raises them, and core_ctrl ends SAE_I on
* the replica's done.
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}
vin_pre_n  in_pre_n  0 pwl(0 0 5n 0 5.1n {vdd})
vin_read   in_read   0 pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)
xbuffer_pre_n  in_pre_n 0 0 vddio vddio pre_n  sky130_fd_sc_hd__buf_2
xbuffer_rwl_en in_read  0 0 vddio vddio rwl_en sky130_fd_sc_hd__buf_2
xbuffer_sae    in_read  0 0 vddio vddio sae    sky130_fd_sc_hd__buf_2
cload_pre_n  pre_n  0 10f
cload_rwl_en rwl_en 0 10f
cload_sae    sae    0 10f

* ------------------------------------------------------------------
* Core control, the replica column's sense and the read wordline of row 15
* ------------------------------------------------------------------
xcontrol pre_n 0 rwl_en sae 0 0 0 0 0 0 detect 0 pre_n_i park_i rwl_en_i sae_i wwl_en_i wde_i a0 a1 a2 a3
+ rwl_r done idle vdd 0 zapsram8_core_ctrl
xdetect rbl_r detect vdd 0 zapsram8_replica_sense
cdetect   detect   0 15f
cpre_n_i  pre_n_i  0 15f
cpark_i   park_i   0 15f
crwl_en_i rwl_en_i 0 15f
csae_i    sae_i    0 15f
xrow15 vdd rwl_en_i 0 rwl15 wwl15 vdd 0 zapsram8_wl_driver

* Fourteen data columns that are not drawn here load each read wordline
* with their read-buffer gates, about 1 fF each, beside the 14 fF of wire
* that the drawn array's extraction gives a read wordline.
crwl15 rwl15 0 28f
crwl_r rwl_r 0 28f

* ------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------
* Column one reads 1 from row 15 over rows of zeros. Column zero reads 0
* from row 15 while its fifteen other rows hold 1 and leak. The replica
* column holds its dummies and the active replica cell. Each has the
* replica row's cell and 15 fF of wire, as extracted from the drawn array.
.subckt data_column RWL15 RWL_R PRE_N PARK SAE Q VDD VSS
xprecharge PRE_N PARK rbl VDD VSS zapsram8_precharge
xsense     rbl SAE Q VDD VSS zapsram8_sense
xr0  VSS VSS VSS VSS rbl q0  qb0  VDD VSS zapsram8_bitcell
xr1  VSS VSS VSS VSS rbl q1  qb1  VDD VSS zapsram8_bitcell
xr2  VSS VSS VSS VSS rbl q2  qb2  VDD VSS zapsram8_bitcell
xr3  VSS VSS VSS VSS rbl q3  qb3  VDD VSS zapsram8_bitcell
xr4  VSS VSS VSS VSS rbl q4  qb4  VDD VSS zapsram8_bitcell
xr5  VSS VSS VSS VSS rbl q5  qb5  VDD VSS zapsram8_bitcell
xr6  VSS VSS VSS VSS rbl q6  qb6  VDD VSS zapsram8_bitcell
xr7  VSS VSS VSS VSS rbl q7  qb7  VDD VSS zapsram8_bitcell
xr8  VSS VSS VSS VSS rbl q8  qb8  VDD VSS zapsram8_bitcell
xr9  VSS VSS VSS VSS rbl q9  qb9  VDD VSS zapsram8_bitcell
xr10 VSS VSS VSS VSS rbl q10 qb10 VDD VSS zapsram8_bitcell
xr11 VSS VSS VSS VSS rbl q11 qb11 VDD VSS zapsram8_bitcell
xr12 VSS VSS VSS VSS rbl q12 qb12 VDD VSS zapsram8_bitcell
xr13 VSS VSS VSS VSS rbl q13 qb13 VDD VSS zapsram8_bitcell
xr14 VSS VSS VSS VSS rbl q14 qb14 VDD VSS zapsram8_bitcell
xr15 VSS RWL15 VSS VSS rbl q15 qb15 VDD VSS zapsram8_bitcell
xreplica_row VSS RWL_R VSS VSS rbl VSS VDD VDD VSS zapsram8_bitcell
crbl rbl VSS 15f
cq   Q   VSS 10f
.ends data_column

xone  rwl15 rwl_r pre_n_i park_i sae_i q_one  vdd 0 data_column
xzero rwl15 rwl_r pre_n_i park_i sae_i q_zero vdd 0 data_column

xprecharge_r pre_n_i park_i rbl_r vdd 0 zapsram8_precharge
xdummy0  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy1  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy2  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy3  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy4  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy5  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy6  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy7  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy8  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy9  0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy10 0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy11 0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy12 0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy13 0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy14 0 0     0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xdummy15 0 rwl15 0 0 rbl_r 0 vdd vdd 0 zapsram8_bitcell
xreplica 0 rwl_r 0 0 rbl_r vdd 0 vdd 0 zapsram8_bitcell
crbl_r rbl_r 0 15f

* ------------------------------------------------------------------
* Cell states
* ------------------------------------------------------------------
.ic v(xone.q15)={vdd} v(xone.qb15)=0 v(xzero.q15)=0 v(xzero.qb15)={vdd}
.ic v(xone.q0)=0  v(xone.qb0)={vdd}  v(xzero.q0)={vdd}  v(xzero.qb0)=0
.ic v(xone.q1)=0  v(xone.qb1)={vdd}  v(xzero.q1)={vdd}  v(xzero.qb1)=0
.ic v(xone.q2)=0  v(xone.qb2)={vdd}  v(xzero.q2)={vdd}  v(xzero.qb2)=0
.ic v(xone.q3)=0  v(xone.qb3)={vdd}  v(xzero.q3)={vdd}  v(xzero.qb3)=0
.ic v(xone.q4)=0  v(xone.qb4)={vdd}  v(xzero.q4)={vdd}  v(xzero.qb4)=0
.ic v(xone.q5)=0  v(xone.qb5)={vdd}  v(xzero.q5)={vdd}  v(xzero.qb5)=0
.ic v(xone.q6)=0  v(xone.qb6)={vdd}  v(xzero.q6)={vdd}  v(xzero.qb6)=0
.ic v(xone.q7)=0  v(xone.qb7)={vdd}  v(xzero.q7)={vdd}  v(xzero.qb7)=0
.ic v(xone.q8)=0  v(xone.qb8)={vdd}  v(xzero.q8)={vdd}  v(xzero.qb8)=0
.ic v(xone.q9)=0  v(xone.qb9)={vdd}  v(xzero.q9)={vdd}  v(xzero.qb9)=0
.ic v(xone.q10)=0 v(xone.qb10)={vdd} v(xzero.q10)={vdd} v(xzero.qb10)=0
.ic v(xone.q11)=0 v(xone.qb11)={vdd} v(xzero.q11)={vdd} v(xzero.qb11)=0
.ic v(xone.q12)=0 v(xone.qb12)={vdd} v(xzero.q12)={vdd} v(xzero.qb12)=0
.ic v(xone.q13)=0 v(xone.qb13)={vdd} v(xzero.q13)={vdd} v(xzero.qb13)=0
.ic v(xone.q14)=0 v(xone.qb14)={vdd} v(xzero.q14)={vdd} v(xzero.qb14)=0

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------
* The read's margin runs from the read-1 column's SO at 90% of VDD to
* done, which is earlier than the sense instant. The read-0 column's SO
* must stay low through the sense instant under its fifteen leaking cells.
.tran 0.01n 12n uic
.save v(done) v(detect) v(sae_i) v(xone.xsense.so) v(xzero.xsense.so) v(xone.rbl) v(rbl_r) v(rwl_r) v(q_one) v(q_zero)
.meas tran so_settled     when v(xone.xsense.so)={0.9 * vdd} rise=1 td=5n
.meas tran done_rise      when v(done)={vdd/2} rise=1 td=5n
.meas tran sense_instant  when v(sae_i)={vdd/2} fall=1 td=5n
.meas tran so_zero_peak   max v(xzero.xsense.so) from=5n to=11n
.meas tran q_one_after    find v(q_one) at=11.5n
.meas tran q_zero_after   find v(q_zero) at=11.5n
.meas tran replica_wordline when v(rwl_r)={vdd/2} rise=1 td=5n
.meas tran replica_bitline  when v(rbl_r)={vdd/2} fall=1 td=5n
.meas tran margin_so_to_done_ns param='(done_rise - so_settled) * 1e9'
.meas tran so_zero_peak_share   param='so_zero_peak / vdd'
.meas tran q_read_errors        param='(q_one_after < 0.9 * vdd) + (q_zero_after > 0.1 * vdd)'
.meas tran replica_fall_ns      param='(replica_bitline - replica_wordline) * 1e9'
