* ------------------------------------------------------------------
* ctrl_cosim.sp: RTL controller in Icarus through d_cosim
* ------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param period=10n
.param edges_driven=8

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
Vdd vdd 0 {vdd}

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

Ain    [clk cen wen rst_n a3 a2 a1 a0 idle]
+      [clk_d cen_d wen_d rst_n_d a3_d a2_d a1_d a0_d idle_d] to_digital
Actrl  [clk_d cen_d wen_d rst_n_d a3_d a2_d a1_d a0_d idle_d]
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

* ------------------------------------------------------------------
* Idle stand-in
* ------------------------------------------------------------------
* The replica wordlines of core_ctrl are stood in for by one delay gate on
* each enable, so idle falls after the enables rise and rises after they fall.
Xdrwl  rwl_en 0 0 vdd vdd rwl_far sky130_fd_sc_hd__dlygate4sd3_1
Xdwwl  wwl_en 0 0 vdd vdd wwl_far sky130_fd_sc_hd__dlygate4sd3_1
Xdsae  sae    0 0 vdd vdd sae_far sky130_fd_sc_hd__dlygate4sd3_1
Xidle  rwl_far wwl_far sae_far 0 0 vdd vdd idle_n sky130_fd_sc_hd__nor3_1
Xbidle idle_n 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
Cidle  idle   0 10f

* Clock edges counted by the RTL
Bedges edges 0 V={(v(edge0) + 2*v(edge1) + 4*v(edge2) + 8*v(edge3) + 16*v(edge4) + 32*v(edge5)
+                 + 64*v(edge6) + 128*v(edge7)) / {vdd}}

* ------------------------------------------------------------------
* Checks
* ------------------------------------------------------------------
.save v(clk) v(idle) v(rwl_en) v(sae) v(wwl_en) v(wde) v(pre_n) v(park) v(addr0) v(addr1) v(addr2) v(addr3)
+     v(edges)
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

* Clock edges
.meas tran edges_counted   find v(edges) at=87n
.meas tran edges_missed    param='edges_driven - edges_counted'

.end
