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
* Ten cycles, rising edges at 10 ns to 100 ns. Each input is launched
* 2 ns after the rising edge before its cycle. RST_N falls 1 ns into the
* write of cycle 9, before its done, and rises 3 ns into the low phase.
*   cycle    1    2      3     4       5      6     7     8    9      10
*   request  off  write  read  write   off    read  read  off  write  read
*   address  0    5      5     10      15     10    3     0    6      9
Vclk   clk_src   0 PULSE(0 {vdd} 10n 50p 50p 3.95n {period})
Vrst   rst_src   0 PWL(0 0 3n 0 3.05n {vdd} 91n {vdd} 91.05n 0 97n 0 97.05n {vdd})
Vcen   cen_src   0 PWL(0 {vdd} 12n {vdd} 12.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0 72n 0 72.05n {vdd}
+                      82n {vdd} 82.05n 0)
Vwen   wen_src   0 PWL(0 {vdd} 12n {vdd} 12.05n 0 22n 0 22.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd}
+                      82n {vdd} 82.05n 0 92n 0 92.05n {vdd})
Va0    a0_src    0 PWL(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0
+                      62n 0 62.05n {vdd} 72n {vdd} 72.05n 0 92n 0 92.05n {vdd})
Va1    a1_src    0 PWL(0 0 32n 0 32.05n {vdd} 72n {vdd} 72.05n 0 82n 0 82.05n {vdd} 92n {vdd} 92.05n 0)
Va2    a2_src    0 PWL(0 0 12n 0 12.05n {vdd} 32n {vdd} 32.05n 0 42n 0 42.05n {vdd} 52n {vdd} 52.05n 0
+                      82n 0 82.05n {vdd} 92n {vdd} 92.05n 0)
Va3    a3_src    0 PWL(0 0 32n 0 32.05n {vdd} 62n {vdd} 62.05n 0 92n 0 92.05n {vdd})

* Core response, timed as core_ctrl gives it. Idle falls 0.5 ns after
* the edge of an access and done rises 2 ns after it. A write's done ends
* 0.5 ns later with its replica wordline, a read's 1 ns later once the
* precharge has restored the replica bitline, and idle rises 0.5 ns after
* done. In the reset write there is no done, and idle rises 1 ns after
* RST_N falls, as the write wordline comes down.
Vdone  done_src  0 PWL(0 0 22n 0 22.05n {vdd} 22.5n {vdd} 22.55n 0
+                      32n 0 32.05n {vdd} 33n {vdd} 33.05n 0
+                      42n 0 42.05n {vdd} 42.5n {vdd} 42.55n 0
+                      62n 0 62.05n {vdd} 63n {vdd} 63.05n 0
+                      72n 0 72.05n {vdd} 73n {vdd} 73.05n 0
+                      102n 0 102.05n {vdd} 103n {vdd} 103.05n 0)
Vidle  idle_src  0 PWL(0 {vdd} 20.5n {vdd} 20.55n 0 22.5n 0 22.55n {vdd}
+                      30.5n {vdd} 30.55n 0 32.5n 0 32.55n {vdd}
+                      40.5n {vdd} 40.55n 0 42.5n 0 42.55n {vdd}
+                      60.5n {vdd} 60.55n 0 62.5n 0 62.55n {vdd}
+                      70.5n {vdd} 70.55n 0 72.5n 0 72.55n {vdd}
+                      90.5n {vdd} 90.55n 0 92n 0 92.05n {vdd}
+                      100.5n {vdd} 100.55n 0 102.5n 0 102.55n {vdd})

* Input buffers
Xbclk  clk_src   0 0 vdd vdd clk   sky130_fd_sc_hd__buf_2
Xbrst  rst_src   0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbcen  cen_src   0 0 vdd vdd cen   sky130_fd_sc_hd__buf_2
Xbwen  wen_src   0 0 vdd vdd wen   sky130_fd_sc_hd__buf_2
Xba0   a0_src    0 0 vdd vdd a0    sky130_fd_sc_hd__buf_2
Xba1   a1_src    0 0 vdd vdd a1    sky130_fd_sc_hd__buf_2
Xba2   a2_src    0 0 vdd vdd a2    sky130_fd_sc_hd__buf_2
Xba3   a3_src    0 0 vdd vdd a3    sky130_fd_sc_hd__buf_2
Xbdone done_src  0 0 vdd vdd done  sky130_fd_sc_hd__buf_2
Xbidle idle_src  0 0 vdd vdd idle  sky130_fd_sc_hd__buf_2
Cclk   clk   0 10f
Crst   rst_n 0 10f
Ccen   cen   0 10f
Cwen   wen   0 10f
Ca0    a0    0 10f
Ca1    a1    0 10f
Ca2    a2    0 10f
Ca3    a3    0 10f
Cdone  done  0 10f
Cidle  idle  0 10f

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------
Xctrl  clk cen wen rst_n a0 a1 a2 a3 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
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
* Checks
* ------------------------------------------------------------------
.save v(clk) v(rst_n) v(done) v(idle) v(rwl_en) v(sae) v(wwl_en) v(wde) v(pre_n) v(park)
+     v(addr0) v(addr1) v(addr2) v(addr3) i(vctl)
.tran 10p 108n

* Clock to output, at the controller's pins, read of cycle 3 and write of cycle 2
.meas tran t_clk_rwl_en    trig v(clk)   val={vdd/2} td=29n rise=1 targ v(rwl_en) val={vdd/2} td=29n rise=1
.meas tran t_clk_sae       trig v(clk)   val={vdd/2} td=29n rise=1 targ v(sae)    val={vdd/2} td=29n rise=1
.meas tran t_clk_pre_n     trig v(clk)   val={vdd/2} td=29n rise=1 targ v(pre_n)  val={vdd/2} td=29n rise=1
.meas tran t_clk_wwl_en    trig v(clk)   val={vdd/2} td=19n rise=1 targ v(wwl_en) val={vdd/2} td=19n rise=1
.meas tran t_clk_wde       trig v(clk)   val={vdd/2} td=19n rise=1 targ v(wde)    val={vdd/2} td=19n rise=1

* Done to clear, and the orderings after it
.meas tran t_done_rwl_en   trig v(done)   val={vdd/2} td=31n rise=1 targ v(rwl_en) val={vdd/2} td=31n fall=1
.meas tran t_done_sae      trig v(done)   val={vdd/2} td=31n rise=1 targ v(sae)    val={vdd/2} td=31n fall=1
.meas tran t_done_wwl_en   trig v(done)   val={vdd/2} td=21n rise=1 targ v(wwl_en) val={vdd/2} td=21n fall=1
.meas tran t_idle_pre_n    trig v(idle)   val={vdd/2} td=31n rise=1 targ v(pre_n)  val={vdd/2} td=31n fall=1
.meas tran wde_hold        trig v(wwl_en) val={vdd/2} td=21n fall=1 targ v(wde)    val={vdd/2} td=21n fall=1
.meas tran wde_after_idle  trig v(idle)   val={vdd/2} td=21n rise=1 targ v(wde)    val={vdd/2} td=21n fall=1

* Each flop set before done and clear after it while CLK is still high
.meas tran rwl_en_before   find v(rwl_en) at=31.5n
.meas tran rwl_en_after    find v(rwl_en) at=33.5n
.meas tran sae_before      find v(sae)    at=31.5n
.meas tran sae_after       find v(sae)    at=33.5n
.meas tran wwl_en_before   find v(wwl_en) at=21.5n
.meas tran wwl_en_after    find v(wwl_en) at=23.5n
.meas tran wde_before      find v(wde)    at=21.5n
.meas tran wde_after       find v(wde)    at=23.5n
.meas tran read_clears     param='(rwl_en_before > 0.9*vdd) * (rwl_en_after < 0.1*vdd) * (sae_before > 0.9*vdd) * (sae_after < 0.1*vdd)'
.meas tran write_clears    param='(wwl_en_before > 0.9*vdd) * (wwl_en_after < 0.1*vdd) * (wde_before > 0.9*vdd) * (wde_after < 0.1*vdd)'

* Enables of the other kind stay low
.meas tran wwl_en_read_max max v(wwl_en) from=30n to=38n
.meas tran rwl_en_write_max max v(rwl_en) from=20n to=28n

* Deselected cycle 5, parked, and selected cycle 6 before its edge
.meas tran enable_off_max  max v(rwl_en) from=44n to=60n
.meas tran write_off_max   max v(wwl_en) from=44n to=60n
.meas tran pre_n_off       find v(pre_n)  at=48n
.meas tran park_off        find v(park)   at=48n
.meas tran pre_n_selected  find v(pre_n)  at=58n
.meas tran park_selected   find v(park)   at=58n

* Address of the read in cycle 7
.meas tran a0_read         find v(addr0)  at=72n
.meas tran a1_read         find v(addr1)  at=72n
.meas tran a2_read         find v(addr2)  at=72n
.meas tran a3_read         find v(addr3)  at=72n
.meas tran addr_read       param='(a0_read > vdd/2) + 2*(a1_read > vdd/2) + 4*(a2_read > vdd/2) + 8*(a3_read > vdd/2)'

* Reset in the write of cycle 9. The flop clears without done, wde and
* the address hold until idle rises, and the read of cycle 10 runs.
.meas tran t_rst_wwl_en    trig v(rst_n)  val={vdd/2} td=90n fall=1 targ v(wwl_en) val={vdd/2} td=90n fall=1
.meas tran wwl_en_reset    find v(wwl_en) at=91.8n
.meas tran wde_reset_held  find v(wde)    at=91.8n
.meas tran wde_reset_after find v(wde)    at=93n
.meas tran a0_reset_held   find v(addr0)  at=91.8n
.meas tran a1_reset_held   find v(addr1)  at=91.8n
.meas tran a2_reset_held   find v(addr2)  at=91.8n
.meas tran a3_reset_held   find v(addr3)  at=91.8n
.meas tran a0_reset_after  find v(addr0)  at=93n
.meas tran a1_reset_after  find v(addr1)  at=93n
.meas tran a2_reset_after  find v(addr2)  at=93n
.meas tran a3_reset_after  find v(addr3)  at=93n
.meas tran reset_clears    param='(wwl_en_reset < 0.1*vdd) * (wde_reset_held > 0.9*vdd) * (wde_reset_after < 0.1*vdd)'
.meas tran addr_reset_held param='(a0_reset_held > vdd/2) + 2*(a1_reset_held > vdd/2) + 4*(a2_reset_held > vdd/2) + 8*(a3_reset_held > vdd/2)'
.meas tran addr_reset_after param='(a0_reset_after > vdd/2) + 2*(a1_reset_after > vdd/2) + 4*(a2_reset_after > vdd/2) + 8*(a3_reset_after > vdd/2)'
.meas tran rwl_en_recover  find v(rwl_en) at=101.5n
.meas tran a0_recover      find v(addr0)  at=101.5n
.meas tran a1_recover      find v(addr1)  at=101.5n
.meas tran a2_recover      find v(addr2)  at=101.5n
.meas tran a3_recover      find v(addr3)  at=101.5n
.meas tran addr_recover    param='(a0_recover > vdd/2) + 2*(a1_recover > vdd/2) + 4*(a2_recover > vdd/2) + 8*(a3_recover > vdd/2)'

* Controller supply charge over the ten cycles
.meas tran charge_ctrl     integ i(vctl) from=5n to=105n

.end
