* ------------------------------------------------------------------
* devices_on.sp: each device's on current at ss
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd = 1.5

* supplies
vdd vdd 0 {vdd}

* devices at their drawn sizes, each on a drain source of its own
vd_nfet_01v8_0p42_0p15 d_nfet_01v8_0p42_0p15 0 {vdd}
xnfet_01v8_0p42_0p15 d_nfet_01v8_0p42_0p15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_nfet_01v8_1p0_0p15 d_nfet_01v8_1p0_0p15 0 {vdd}
xnfet_01v8_1p0_0p15 d_nfet_01v8_1p0_0p15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_nfet_01v8_lvt_0p42_0p15 d_nfet_01v8_lvt_0p42_0p15 0 {vdd}
xnfet_01v8_lvt_0p42_0p15 d_nfet_01v8_lvt_0p42_0p15 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_pfet_01v8_0p42_0p15 d_pfet_01v8_0p42_0p15 0 0
xpfet_01v8_0p42_0p15 d_pfet_01v8_0p42_0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_pfet_01v8_0p42_0p35 d_pfet_01v8_0p42_0p35 0 0
xpfet_01v8_0p42_0p35 d_pfet_01v8_0p42_0p35 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_pfet_01v8_0p42_0p5 d_pfet_01v8_0p42_0p5 0 0
xpfet_01v8_0p42_0p5 d_pfet_01v8_0p42_0p5 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_pfet_01v8_1p0_0p15 d_pfet_01v8_1p0_0p15 0 0
xpfet_01v8_1p0_0p15 d_pfet_01v8_1p0_0p15 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_pfet_01v8_hvt_0p42_0p15 d_pfet_01v8_hvt_0p42_0p15 0 0
xpfet_01v8_hvt_0p42_0p15 d_pfet_01v8_hvt_0p42_0p15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vd_pfet_01v8_hvt_1p0_0p15 d_pfet_01v8_hvt_1p0_0p15 0 0
xpfet_01v8_hvt_1p0_0p15 d_pfet_01v8_hvt_1p0_0p15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vd_pfet_01v8_hvt_2p0_0p15 d_pfet_01v8_hvt_2p0_0p15 0 0
xpfet_01v8_hvt_2p0_0p15 d_pfet_01v8_hvt_2p0_0p15 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
  op
  let i_on_nfet_01v8_0p42_0p15_ua = abs(i(vd_nfet_01v8_0p42_0p15)) * 1e6
  print i_on_nfet_01v8_0p42_0p15_ua
  let i_on_nfet_01v8_1p0_0p15_ua = abs(i(vd_nfet_01v8_1p0_0p15)) * 1e6
  print i_on_nfet_01v8_1p0_0p15_ua
  let i_on_nfet_01v8_lvt_0p42_0p15_ua = abs(i(vd_nfet_01v8_lvt_0p42_0p15)) * 1e6
  print i_on_nfet_01v8_lvt_0p42_0p15_ua
  let i_on_pfet_01v8_0p42_0p15_ua = abs(i(vd_pfet_01v8_0p42_0p15)) * 1e6
  print i_on_pfet_01v8_0p42_0p15_ua
  let i_on_pfet_01v8_0p42_0p35_ua = abs(i(vd_pfet_01v8_0p42_0p35)) * 1e6
  print i_on_pfet_01v8_0p42_0p35_ua
  let i_on_pfet_01v8_0p42_0p5_ua = abs(i(vd_pfet_01v8_0p42_0p5)) * 1e6
  print i_on_pfet_01v8_0p42_0p5_ua
  let i_on_pfet_01v8_1p0_0p15_ua = abs(i(vd_pfet_01v8_1p0_0p15)) * 1e6
  print i_on_pfet_01v8_1p0_0p15_ua
  let i_on_pfet_01v8_hvt_0p42_0p15_ua = abs(i(vd_pfet_01v8_hvt_0p42_0p15)) * 1e6
  print i_on_pfet_01v8_hvt_0p42_0p15_ua
  let i_on_pfet_01v8_hvt_1p0_0p15_ua = abs(i(vd_pfet_01v8_hvt_1p0_0p15)) * 1e6
  print i_on_pfet_01v8_hvt_1p0_0p15_ua
  let i_on_pfet_01v8_hvt_2p0_0p15_ua = abs(i(vd_pfet_01v8_hvt_2p0_0p15)) * 1e6
  print i_on_pfet_01v8_hvt_2p0_0p15_ua
.endc
.end
