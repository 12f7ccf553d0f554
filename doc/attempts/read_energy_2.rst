.. ------------------------------------------------------------------
.. read_energy_2.rst: read energy, second recorded attempt
.. ------------------------------------------------------------------

Read energy attempt 2: row slices, precharge and sense clocking
===============================================================

1. Change
---------

On top of attempt 1, more of the devices that switch on every read were
made smaller, as the table below gives in micrometres (all of length
0.15 um).

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - Row slices' final NOR2 inputs, pfet/nfet
     - 1.68/0.55
     - 0.84/0.42
   * - Precharge pfets
     - 1.5
     - 1.0
   * - Sense stage's header pfet
     - 0.84
     - 0.42
   * - SAE_B inverter's pfet
     - 0.84
     - 0.63

The change was made only in a copy of the extracted netlists of commit
34ee1b6, and no schematic or layout changed.

2. Measurement
--------------

read_energy's deck ran on that copy at tt, 1.8 V and 27 C, with its worse
read of row 1's ones word after a zeros word at row 14.

3. Result
---------

The read took 6.159 pJ, 0.116 pJ less than attempt 1.

4. Decision
-----------

The attempt was not taken. It still missed the limit of 6 pJ, and taking
it would mean redrawing the row and column slices for a row that stays
unmet.
