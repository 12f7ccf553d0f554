* ------------------------------------------------------------------
* ctrl_cosim.sp: RTL controller in Icarus against its netlist
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/spice/zapsram8_ctrl.spice

.param vdd=1.8
.param period=10n
.param edges_driven=10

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
* Controller in Icarus
* ------------------------------------------------------------------
* d_cosim takes the top module's inputs, then its outputs, in declaration
* order, and each vector from its highest bit down. The .vvp path is taken
* from the working directory, so run the deck from benches/blocks. A .vvp
* that Icarus cannot open leaves every output unknown without an error, and
* edges_missed then shows it.
.model to_digital  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model ctrl_rtl    d_cosim simulation="ivlng" sim_args=["../../build/cosim/zapsram8_ctrl_cosim.vvp"] delay=10p

Ain    [clk cen wen rst_n a3 a2 a1 a0 done idle]
+      [clk_d cen_d wen_d rst_n_d a3_d a2_d a1_d a0_d done_d idle_d] to_digital
Actrl  [clk_d cen_d wen_d rst_n_d a3_d a2_d a1_d a0_d done_d idle_d]
+      [pre_n_d park_d rwl_en_d sae_d wwl_en_d wde_d addr3_d addr2_d addr1_d addr0_d
+       edge7_d edge6_d edge5_d edge4_d edge3_d edge2_d edge1_d edge0_d] ctrl_rtl
Aout   [pre_n_d park_d rwl_en_d sae_d wwl_en_d wde_d addr3_d addr2_d addr1_d addr0_d]
+      [pre_n_o park_o rwl_en_o sae_o wwl_en_o wde_o addr3_o addr2_o addr1_o addr0_o] to_analog
Aedges [edge7_d edge6_d edge5_d edge4_d edge3_d edge2_d edge1_d edge0_d]
+      [edge7 edge6 edge5 edge4 edge3 edge2 edge1 edge0] to_analog

* Each bridged output enters the core through a kit buffer
Xopre  pre_n_o  0 0 vdd vdd pre_n  sky130_fd_sc_hd__buf_2
Xopark park_o   0 0 vdd vdd park   sky130_fd_sc_hd__buf_2
Xorwl  rwl_en_o 0 0 vdd vdd rwl_en sky130_fd_sc_hd__buf_2
Xosae  sae_o    0 0 vdd vdd sae    sky130_fd_sc_hd__buf_2
Xowwl  wwl_en_o 0 0 vdd vdd wwl_en sky130_fd_sc_hd__buf_2
Xowde  wde_o    0 0 vdd vdd wde    sky130_fd_sc_hd__buf_2
Xoa0   addr0_o  0 0 vdd vdd addr0  sky130_fd_sc_hd__buf_2
Xoa1   addr1_o  0 0 vdd vdd addr1  sky130_fd_sc_hd__buf_2
Xoa2   addr2_o  0 0 vdd vdd addr2  sky130_fd_sc_hd__buf_2
Xoa3   addr3_o  0 0 vdd vdd addr3  sky130_fd_sc_hd__buf_2
Cpre   pre_n  0 10f
Cpark  park   0 10f
Crwl   rwl_en 0 10f
Csae   sae    0 10f
Cwwl   wwl_en 0 10f
Cwde   wde    0 10f
Caddr0 addr0  0 10f
Caddr1 addr1  0 10f
Caddr2 addr2  0 10f
Caddr3 addr3  0 10f

* Clock edges counted by the RTL
Bedges edges 0 V={(v(edge0) + 2*v(edge1) + 4*v(edge2) + 8*v(edge3) + 16*v(edge4) + 32*v(edge5)
+                 + 64*v(edge6) + 128*v(edge7)) / {vdd}}

* ------------------------------------------------------------------
* Controller netlist
* ------------------------------------------------------------------
* The synthesised netlist takes the same buffered inputs, with the input
* stage of core_ctrl estimated as one kit buffer on each output.
Xgate  clk cen wen rst_n a0 a1 a2 a3 done idle pre_n_g park_g rwl_en_g sae_g wwl_en_g wde_g
+      addr0_g addr1_g addr2_g addr3_g vctl 0 zapsram8_ctrl
Xgpre  pre_n_g  0 0 vdd vdd pre_n_gi  sky130_fd_sc_hd__buf_2
Xgpark park_g   0 0 vdd vdd park_gi   sky130_fd_sc_hd__buf_2
Xgrwl  rwl_en_g 0 0 vdd vdd rwl_en_gi sky130_fd_sc_hd__buf_2
Xgsae  sae_g    0 0 vdd vdd sae_gi    sky130_fd_sc_hd__buf_2
Xgwwl  wwl_en_g 0 0 vdd vdd wwl_en_gi sky130_fd_sc_hd__buf_2
Xgwde  wde_g    0 0 vdd vdd wde_gi    sky130_fd_sc_hd__buf_2
Xga0   addr0_g  0 0 vdd vdd addr0_gi  sky130_fd_sc_hd__buf_2
Xga1   addr1_g  0 0 vdd vdd addr1_gi  sky130_fd_sc_hd__buf_2
Xga2   addr2_g  0 0 vdd vdd addr2_gi  sky130_fd_sc_hd__buf_2
Xga3   addr3_g  0 0 vdd vdd addr3_gi  sky130_fd_sc_hd__buf_2
Cgpre  pre_n_gi  0 10f
Cgpark park_gi   0 10f
Cgrwl  rwl_en_gi 0 10f
Cgsae  sae_gi    0 10f
Cgwwl  wwl_en_gi 0 10f
Cgwde  wde_gi    0 10f
Cga0   addr0_gi  0 10f
Cga1   addr1_gi  0 10f
Cga2   addr2_gi  0 10f
Cga3   addr3_gi  0 10f

* Outputs on which RTL and netlist disagree, counted only where both have
* settled. The windows run 1.5 ns to 1.9 ns, 3.6 ns to 3.9 ns, 5 ns to
* 6.9 ns and 7.6 ns to 9.9 ns after each rising edge, clear of the edges of
* CLK, done, idle and RST_N and of the netlist's delay after them.
Bphase   phase   0 V={(time - {period}*floor(time/{period})) * 1e9}
Bwindow  window  0 V={(v(phase) > 1.5 && v(phase) < 1.9) || (v(phase) > 3.6 && v(phase) < 3.9)
+                     || (v(phase) > 5 && v(phase) < 6.9) || (v(phase) > 7.6 && v(phase) < 9.9)}
Bdiffer  differ  0 V={v(window) * ((v(pre_n) > {vdd/2}) != (v(pre_n_g) > {vdd/2}))
+                   + v(window) * ((v(park) > {vdd/2}) != (v(park_g) > {vdd/2}))
+                   + v(window) * ((v(rwl_en) > {vdd/2}) != (v(rwl_en_g) > {vdd/2}))
+                   + v(window) * ((v(sae) > {vdd/2}) != (v(sae_g) > {vdd/2}))
+                   + v(window) * ((v(wwl_en) > {vdd/2}) != (v(wwl_en_g) > {vdd/2}))
+                   + v(window) * ((v(wde) > {vdd/2}) != (v(wde_g) > {vdd/2}))
+                   + v(window) * ((v(addr0) > {vdd/2}) != (v(addr0_g) > {vdd/2}))
+                   + v(window) * ((v(addr1) > {vdd/2}) != (v(addr1_g) > {vdd/2}))
+                   + v(window) * ((v(addr2) > {vdd/2}) != (v(addr2_g) > {vdd/2}))
+                   + v(window) * ((v(addr3) > {vdd/2}) != (v(addr3_g) > {vdd/2}))}

* ------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------
.save v(clk) v(rst_n) v(done) v(idle) v(rwl_en) v(sae) v(wwl_en) v(wde) v(pre_n) v(park)
+     v(addr0) v(addr1) v(addr2) v(addr3) v(edges) v(differ) v(window)
+     v(pre_n_g) v(park_g) v(rwl_en_g) v(sae_g) v(wwl_en_g) v(wde_g)
.tran 10p 108n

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

* Orderings after done
.meas tran t_done_rwl_en   trig v(done)   val={vdd/2} td=31n rise=1 targ v(rwl_en) val={vdd/2} td=31n fall=1
.meas tran t_done_wwl_en   trig v(done)   val={vdd/2} td=21n rise=1 targ v(wwl_en) val={vdd/2} td=21n fall=1
.meas tran wde_hold        trig v(wwl_en) val={vdd/2} td=21n fall=1 targ v(wde)    val={vdd/2} td=21n fall=1
.meas tran wde_after_idle  trig v(idle)   val={vdd/2} td=21n rise=1 targ v(wde)    val={vdd/2} td=21n fall=1
.meas tran t_idle_pre_n    trig v(idle)   val={vdd/2} td=31n rise=1 targ v(pre_n)  val={vdd/2} td=31n fall=1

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

* Reset in the write of cycle 9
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

* RTL against netlist
.meas tran outputs_differ  max v(differ) from=10n to=108n
.meas tran window_share    avg v(window) from=10n to=108n

* Clock edges
.meas tran edges_counted   find v(edges) at=107n
.meas tran edges_missed    param='edges_driven - edges_counted'

.end
