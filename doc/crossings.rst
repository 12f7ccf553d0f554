.. ------------------------------------------------------------------
.. crossings.rst: block benches at the crossings of the ranges
.. ------------------------------------------------------------------

zapsram8 crossings
==================

1. Runs
-------

Each block's shortest sign-off bench ran once, without mismatch, at the
crossings of the supply, temperature and process ranges that the five
sign-off corners do not reach. The run was ``make crossings`` on commit
ddff425, which simulates the schematics through
benches/crossings/crossings.toml. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Res and cap
   * - ss_hot_low
     - ss
     - 1.5
     - 85
     - typical
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - typical
   * - ff_hot_low
     - ff
     - 1.5
     - 85
     - typical
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - typical
   * - ss_rc_low
     - ss
     - 1.5
     - -40
     - low
   * - ff_rc_high
     - ff
     - 1.98
     - 85
     - high

The benches cover the blocks as follows. hold_margin runs the bitcell.
read_margin runs two data columns with their cells, precharge and sense
stages, the replica column and core_ctrl's detector. write_margin runs two
write drivers with their columns, the replica column's driver and
core_ctrl's write interlock and write replica delay. interlocks runs the
synthesised controller, core_ctrl, the decoder, every wordline driver,
precharge, sense stage and write driver, and the replica column.

2. Results
----------

Every bench ran and every figure met its row at every crossing. The table
gives each bench's main figures. The interlock column gives the least of
the seven timing margins, which was the restart of precharge after IDLE at
every crossing, and the deselect and reset margins in millivolts.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hold margin (mV)
     - Read margin (ns)
     - Read-0 SO peak (of VDD)
     - Write time (ns)
     - Write margin (ns)
     - Least interlock margin (ns)
     - Deselect, reset (mV)
   * - ss_hot_low
     - 641.7
     - 0.642
     - 0.027
     - 0.222
     - 0.687
     - 0.473
     - 146, 150
   * - ss_cold_high
     - 808.2
     - 0.290
     - 0.022
     - 0.114
     - 0.337
     - 0.214
     - 193, 198
   * - ff_hot_low
     - 582.1
     - 0.354
     - 0.028
     - 0.144
     - 0.997
     - 0.360
     - 145, 150
   * - ff_cold_high
     - 725.6
     - 0.194
     - 0.020
     - 0.084
     - 0.490
     - 0.197
     - 191, 198
   * - ss_rc_low
     - 628.2
     - 0.802
     - 0.014
     - 0.272
     - 0.551
     - 0.526
     - 146, 150
   * - ff_rc_high
     - 686.3
     - 0.189
     - 0.030
     - 0.081
     - 0.568
     - 0.199
     - 191, 197

Both read columns returned the right bit at every crossing. The thinnest
figures are the read margin at ff with high res and cap (0.189 ns) and the
restart of precharge after IDLE at ff, 1.98 V, -40 C (0.197 ns). The final design
needed no further change at the crossings.

3. Earlier runs
---------------

A first ``make crossings`` on the design before the replica detector's
delay gave a read margin of only 18 ps at ff_rc_high and 40 ps at
ff_cold_high, although every row was met. Together with a 6 ps margin in
one of 30 samples at ff, this led to the detector's wider pull-down and its
two long-channel inverters, described in the design notes.

A second run on commit 77efb83, before the address latches closed on the
access enables, gave the same figures except the interlocks, whose least
margin was then the address hold, 0.102 ns at ff_cold_high.
