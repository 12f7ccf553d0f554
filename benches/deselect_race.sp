* ------------------------------------------------------------------
* deselect_race.sp: read ending at the falling edge, then deselect
* ------------------------------------------------------------------
.include ../spice/zapsram8_cells.spice
.include include/inputs.spice
.include include/core_loads.spice

.param vdd  = 1.8
.param high = 8n

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vdd}

* ------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------
* Reset, a deselected cycle at 10 ns, a read of row 15 at 20 ns whose
* high phase is the parameter high, and a deselected cycle at 30 ns.
* CEN rises 0.3 ns after the read's edge, before the shortest high phase
* ends, so the low phase after the read is deselected at every step.
vin_clk   in_clk   0 pwl(0 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0 20n 0 20.1n {vdd} {20n + high} {vdd}
+ {20.1n + high} 0 30n 0 30.1n {vdd} 34n {vdd} 34.1n 0)
vin_cen   in_cen   0 pwl(0 {vdd} 12n {vdd} 12.1n 0 20.3n 0 20.4n {vdd})
vin_wen   in_wen   0 {vdd}
vin_rst_n in_rst_n 0 pwl(0 0 6n 0 6.1n {vdd})
vin_a0    in_a0    0 pwl(0 0 12n 0 12.1n {vdd})
vin_a1    in_a1    0 pwl(0 0 12n 0 12.1n {vdd})
vin_a2    in_a2    0 pwl(0 0 12n 0 12.1n {vdd})
vin_a3    in_a3    0 pwl(0 0 12n 0 12.1n {vdd})
vin_d0    in_d0    0 0
vin_d1    in_d1    0 0
vin_d2    in_d2    0 0
vin_d3    in_d3    0 0
vin_d4    in_d4    0 0
vin_d5    in_d5    0 0
vin_d6    in_d6    0 0
vin_d7    in_d7    0 0
vin_d8    in_d8    0 0
vin_d9    in_d9    0 0
vin_d10   in_d10   0 0
vin_d11   in_d11   0 0
vin_d12   in_d12   0 0
vin_d13   in_d13   0 0
vin_d14   in_d14   0 0
vin_d15   in_d15   0 0

* ------------------------------------------------------------------
* Controller and core control
* ------------------------------------------------------------------
* The slices carry the row, column and detect spines. Precharge, park
* and the address run through the corner, which is not drawn, so they
* keep their estimated loads.
xctrl clk cen wen rst_n a0 a1 a2 a3 done idle pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3
+ vdd 0 zapsram8_ctrl
xcontrol pre_n park rwl_en sae wwl_en wde addr0 addr1 addr2 addr3 detect wblb_r pre_n_i park_i rwl_en_i
+ sae_i wwl_en_i wde_i ra0 ra1 ra2 ra3 rwl_r done idle vdd 0 zapsram8_core_ctrl
cpre_n_i  pre_n_i  0 15f
cpark_i   park_i   0 15f
cra0      ra0      0 15f
cra1      ra1      0 15f
cra2      ra2      0 15f
cra3      ra3      0 15f

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------
.tran 0.05n 36n uic
.save v(clk) v(idle) v(pre_n_i) v(park_i)
.csparam supply = {vdd}

* ------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------
* A first run with an 8 ns high phase finds when idle rises against the
* falling edge at CLK. Five runs then end the high phase so that idle rises from
* 0.5 ns before to 0.5 ns after the falling edge. In each, precharge
* must not start from the falling edge after the read to the deselected
* cycle's own falling edge, and precharge and park must never be on
* together from the read's edge on: PRE_N_I above 90% of VDD or PARK_I
* below 10% at every instant.
.control
  let high_level = 0.9 * supply
  let half_level = 0.5 * supply
  let low_level  = 0.1 * supply
  set edge       = 20.05e-9
  set window_end = 34.05e-9
  set high_level = "$&high_level"
  set half_level = "$&half_level"
  set low_level  = "$&low_level"

  run
  meas tran idle_long when v(idle)=$half_level rise=1 td=$edge
  meas tran fall_long when v(clk)=$half_level fall=1 td=$edge
  let idle_to_long_fall = idle_long - fall_long
  set idle_to_long_fall = "$&idle_to_long_fall"

  * Vectors belong to one run's plot, so the least margins are carried
  * across the steps in shell variables.
  set deselect = 1e3
  set overlap  = 1e3
  foreach offset -0.5e-9 -0.25e-9 0 0.25e-9 0.5e-9
    let high_phase = 8e-9 + $idle_to_long_fall - $offset
    alterparam high = $&high_phase
    reset
    run
    meas tran idle_rise when v(idle)=$half_level rise=1 td=$edge
    meas tran clk_fall  when v(clk)=$half_level fall=1 td=$edge
    let idle_to_fall_ns = (idle_rise - clk_fall) * 1e9
    print idle_to_fall_ns

    * no precharge start in the deselected window
    meas tran pre_n_least min v(pre_n_i) from=$&clk_fall to=$window_end
    let step_deselect = (pre_n_least - $high_level) * 1e3
    let least = $deselect
    if step_deselect < least
      set deselect = "$&step_deselect"
    end

    * precharge and park never on together
    let precharge_on = $high_level - v(pre_n_i)
    let park_on      = v(park_i) - $low_level
    let both         = (precharge_on + park_on - abs(precharge_on - park_on)) / 2
    let from_edge    = both * (time gt $edge) - 1e3 * (time le $edge)
    let step_overlap = -vecmax(from_edge) * 1e3
    let least = $overlap
    if step_overlap < least
      set overlap = "$&step_overlap"
    end
  end

  let margin_race_deselect_mv = $deselect
  let margin_race_overlap_mv  = $overlap
  print margin_race_deselect_mv margin_race_overlap_mv
.endc
