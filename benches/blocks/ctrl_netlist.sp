* ------------------------------------------------------------------
* ctrl_netlist.sp: synthesised controller on kit transistors
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_ctrl.spice

.param vdd=1.8
.param period=10n

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vctl vctl 0 {vdd}

* ------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------
* Eight cycles, rising edges at 10 ns to 80 ns. Each input is launched
* 2 ns after the rising edge before its cycle.
*   cycle    1    2      3     4       5      6     7     8
*   request  off  write  read  write   off    read  read  off
*   address  0    5      5     10      15     10    3     0
Vclk   clk_src   0 PULSE(0 {vdd} 10n 50p 50p 3.95n {period})
Vrst   rst_src   0 PWL(0 0 3n 0 3.05n {vdd})
Vcen   cen_src   0 PWL(0 {vdd} 12n {vdd} 12.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0 72n 0 72.05n {vdd})
Vwen   wen_src   0 PWL(0 {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd})
Va0    a0_src    0 PWL(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0
+                      62n 0 62.05n {vdd} 72n {vdd} 72.05n 0)
Va1    a1_src    0 PWL(0 0 32n 0 32.05n {vdd} 72n {vdd} 72.05n 0)
Va2    a2_src    0 PWL(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0)
Va3    a3_src    0 PWL(0 0 32n 0 32.05n {vdd} 62n {vdd} 62.05n 0)

* Input buffers
Xbclk  clk_src   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
Xbrst  rst_src   0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbcen  cen_src   0 0 vdd vdd cen   sky130_fd_sc_hd__buf_2
Xbwen  wen_src   0 0 vdd vdd wen   sky130_fd_sc_hd__buf_2
Xba0   a0_src    0 0 vdd vdd a0    sky130_fd_sc_hd__buf_2
Xba1   a1_src    0 0 vdd vdd a1    sky130_fd_sc_hd__buf_2
Xba2   a2_src    0 0 vdd vdd a2    sky130_fd_sc_hd__buf_2
Xba3   a3_src    0 0 vdd vdd a3    sky130_fd_sc_hd__buf_2
Cclk   clk   0 10f
Crst   rst_n 0 10f
Ccen   cen   0 10f
Cwen   wen   0 10f
Ca0    a0    0 10f
Ca1    a1    0 10f
Ca2    a2    0 10f
Ca3    a3    0 10f

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------
Xctrl  clk cen wen rst_n a0 a1 a2 a3 idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+      vctl 0 zapsram8_ctrl

* Input stage of core_ctrl, estimated as one kit buffer on each output
Xopre  pre_n  0 0 vdd vdd pre_n_i  sky130_fd_sc_hd__buf_2
Xopark park   0 0 vdd vdd park_i   sky130_fd_sc_hd__buf_2
Xorwl  rwl_en 0 0 vdd vdd rwl_en_i sky130_fd_sc_hd__buf_2
Xosae  sae    0 0 vdd vdd sae_i    sky130_fd_sc_hd__buf_2
Xowwl  wwl_en 0 0 vdd vdd wwl_en_i sky130_fd_sc_hd__buf_2
Xowde  wde    0 0 vdd vdd wde_i    sky130_fd_sc_hd__buf_2
Xoa0   addr0  0 0 vdd vdd addr0_i  sky130_fd_sc_hd__buf_2
Xoa1   addr1  0 0 vdd vdd addr1_i  sky130_fd_sc_hd__buf_2
Xoa2   addr2  0 0 vdd vdd addr2_i  sky130_fd_sc_hd__buf_2
Xoa3   addr3  0 0 vdd vdd addr3_i  sky130_fd_sc_hd__buf_2
Cpre   pre_n_i  0 10f
Cpark  park_i   0 10f
Crwl   rwl_en_i 0 10f
Csae   sae_i    0 10f
Cwwl   wwl_en_i 0 10f
Cwde   wde_i    0 10f
Caddr0 addr0_i  0 10f
Caddr1 addr1_i  0 10f
Caddr2 addr2_i  0 10f
Caddr3 addr3_i  0 10f

* ------------------------------------------------------------------
* Idle stand-in
* ------------------------------------------------------------------
* The replica wordlines of core_ctrl are stood in for by one delay gate on
* each enable, so idle falls after the enables rise and rises after they fall.
Xdrwl  rwl_en_i 0 0 vdd vdd rwl_far sky130_fd_sc_hd__dlygate4sd3_1
Xdwwl  wwl_en_i 0 0 vdd vdd wwl_far sky130_fd_sc_hd__dlygate4sd3_1
Xdsae  sae_i  0 0 vdd vdd sae_far sky130_fd_sc_hd__dlygate4sd3_1
Xidle  rwl_far wwl_far sae_far 0 0 vdd vdd idle_n sky130_fd_sc_hd__nor3_1
Xbidle idle_n 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
Cidle  idle   0 10f

* ------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------
.save v(clk) v(idle) v(rwl_en) v(sae) v(wwl_en) v(wde) v(pre_n) v(park) v(addr0) v(addr1) v(addr2) v(addr3)
+     i(vctl)
.tran 10p 88n

* Levels in cycle k are taken 2 ns into its high phase (10k + 2 ns) and
* 2 ns before its rising edge (10k - 2 ns).
.meas tran rwl_en_read     find v(rwl_en) at=32n
.meas tran rwl_en_write    find v(rwl_en) at=22n
.meas tran rwl_en_off      find v(rwl_en) at=52n
.meas tran sae_read        find v(sae)    at=62n
.meas tran sae_write       find v(sae)    at=42n
.meas tran wwl_en_write    find v(wwl_en) at=42n
.meas tran wwl_en_read     find v(wwl_en) at=32n
.meas tran wwl_en_off      find v(wwl_en) at=12n
.meas tran wde_write       find v(wde)    at=22n
.meas tran wde_read        find v(wde)    at=72n
.meas tran pre_n_selected  find v(pre_n)  at=28n
.meas tran pre_n_high      find v(pre_n)  at=32n
.meas tran pre_n_off       find v(pre_n)  at=48n
.meas tran park_off        find v(park)   at=48n
.meas tran park_selected   find v(park)   at=58n
.meas tran addr0_read      find v(addr0)  at=72n
.meas tran addr1_read      find v(addr1)  at=72n
.meas tran addr2_read      find v(addr2)  at=72n
.meas tran addr3_read      find v(addr3)  at=72n

* Orderings around the fall of a write
.meas tran wde_hold        trig v(wwl_en) val={vdd/2} td=20n fall=1 targ v(wde)  val={vdd/2} td=20n fall=1
.meas tran wde_after_idle  trig v(idle)   val={vdd/2} td=24n rise=1 targ v(wde)  val={vdd/2} td=24n fall=1
.meas tran idle_fall       trig v(clk)    val={vdd/2} td=15n rise=1 targ v(idle) val={vdd/2} td=15n fall=1

* Clock to output, at the controller's pins
.meas tran t_clk_rwl_en    trig v(clk) val={vdd/2} td=29n rise=1 targ v(rwl_en) val={vdd/2} td=29n rise=1
.meas tran t_clk_sae       trig v(clk) val={vdd/2} td=29n rise=1 targ v(sae)    val={vdd/2} td=29n rise=1
.meas tran t_clk_wwl_en    trig v(clk) val={vdd/2} td=19n rise=1 targ v(wwl_en) val={vdd/2} td=19n rise=1
.meas tran t_clk_wde       trig v(clk) val={vdd/2} td=19n rise=1 targ v(wde)    val={vdd/2} td=19n rise=1
.meas tran t_clk_pre_n     trig v(clk) val={vdd/2} td=29n rise=1 targ v(pre_n)  val={vdd/2} td=29n rise=1
.meas tran t_clkf_rwl_en   trig v(clk) val={vdd/2} td=33n fall=1 targ v(rwl_en) val={vdd/2} td=33n fall=1
.meas tran t_clkf_sae      trig v(clk) val={vdd/2} td=33n fall=1 targ v(sae)    val={vdd/2} td=33n fall=1
.meas tran t_clkf_wwl_en   trig v(clk) val={vdd/2} td=23n fall=1 targ v(wwl_en) val={vdd/2} td=23n fall=1
.meas tran t_idle_pre_n    trig v(idle) val={vdd/2} td=34n rise=1 targ v(pre_n) val={vdd/2} td=34n fall=1

* Controller supply charge over the eight cycles
.meas tran charge_ctrl     integ i(vctl) from=5n to=85n

.end
