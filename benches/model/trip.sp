* ------------------------------------------------------------------
* trip.sp: sense and replica detector trip points
* ------------------------------------------------------------------
* Included after the corner's models and the block netlists.

.csparam vdd = {vdd}

vdd vdd 0 {vdd}
vrbl rbl 0 {vdd}

* sense stage with SAE high, so that its header is on
xsense rbl vdd q vdd 0 zapsram8_sense
cq q 0 10f

* the replica column's sense on the swept replica bitline, with core_ctrl
* in a read
xdetect rbl detect vdd 0 zapsram8_replica_sense
xcontrol vdd 0 vdd vdd 0 0 0 0 0 0 detect 0 pre_n_i park_i rwl_en_i sae_i wwl_en_i wde_i a0 a1 a2 a3
+ rwl_r done idle vdd 0 zapsram8_core_ctrl

.dc vrbl 0 {vdd} 1m

.control
  run
  let half = vdd / 2
  meas dc v_trip   when v(xsense.so)=half cross=1
  meas dc v_detect when v(xdetect.so)=half cross=1
  echo "figures"
  print v_trip v_detect
.endc
