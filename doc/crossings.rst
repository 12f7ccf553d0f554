.. ------------------------------------------------------------------
.. crossings.rst: block benches at the crossings of the ranges
.. ------------------------------------------------------------------

zapsram8 crossings
==================

1. Runs
-------

Each block's shortest sign-off bench ran once, without mismatch, at the
crossings of the supply, temperature and process ranges that the five
sign-off corners do not reach, together with read access and read-bitline
droop on the whole macro. The run was ``make crossings`` on commit e09e132,
which simulates the blocks' schematics and the extracted array through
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
precharge, sense stage and write driver, and the replica column. These
four carry the wire capacitance that the drawn array's extraction gives
its wordlines and bitlines. read_access and rbl_droop run the whole macro
with the extracted array.

2. Results
----------

Every bench ran and every figure met its row at every crossing. The first
table gives the block benches' main figures. The interlock column gives
the least of the seven timing margins, which was the restart of precharge
after IDLE at every crossing, and the deselect and reset margins in
millivolts.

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
     - 0.687
     - 0.027
     - 0.218
     - 0.683
     - 0.474
     - 146, 150
   * - ss_cold_high
     - 808.2
     - 0.306
     - 0.022
     - 0.113
     - 0.333
     - 0.217
     - 193, 198
   * - ff_hot_low
     - 582.1
     - 0.372
     - 0.028
     - 0.144
     - 0.990
     - 0.356
     - 145, 150
   * - ff_cold_high
     - 725.6
     - 0.203
     - 0.021
     - 0.084
     - 0.485
     - 0.202
     - 192, 198
   * - ss_rc_low
     - 628.2
     - 0.847
     - 0.014
     - 0.270
     - 0.541
     - 0.527
     - 147, 150
   * - ff_rc_high
     - 686.3
     - 0.197
     - 0.029
     - 0.081
     - 0.563
     - 0.200
     - 191, 197

The second table gives the whole macro's read access, from CLK at 50% to
the slowest Q within 10% of its final level, and the read-bitline droop at
the sense instant, both on the extracted array.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Read access (ns), at most 8
     - Read-bitline droop (% of VDD), at most 30
   * - ss_hot_low
     - 4.285
     - 1.67
   * - ss_cold_high
     - 2.283
     - 1.48
   * - ff_hot_low
     - 2.873
     - 1.51
   * - ff_cold_high
     - 1.744
     - 1.23
   * - ss_rc_low
     - 4.724
     - 1.42
   * - ff_rc_high
     - 1.883
     - 1.42

Both read columns returned the right bit at every crossing. The thinnest
figures are the read margin at ff with high res and cap (0.197 ns) and the
restart of precharge after IDLE at the same crossing (0.200 ns). The
slowest read is at ss, 1.5 V, -40 C with low res and cap, 4.724 ns, the
same to four digits as at the ss sign-off corner with high res and cap,
because the extracted wire capacitance does not follow the res and cap
corners and the read path holds none of the kit's resistors or
capacitors. The design needed no change at the crossings.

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

A third run on commit ddff425 simulated the schematics with the wire loads
estimated before the array was drawn, 8 fF on each bitline and 10 fF on
each wordline, and ran neither read access nor droop. Its thinnest figures
were the read margin at ff_rc_high, 0.189 ns, and the restart of
precharge after IDLE at ff_cold_high, 0.197 ns.
