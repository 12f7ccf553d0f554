.. ------------------------------------------------------------------
.. read_energy_1.rst: read energy, first recorded attempt
.. ------------------------------------------------------------------

Read energy attempt 1: predecoder sized for switching energy
============================================================

1. Change
---------

When every address bit changes, both predecoders switch with the address
latches, and the predecoder's inputs and its predecoded lines were the
largest capacitance on the address path. The predecoder's devices were
made smaller, as the table below gives in micrometres (pfet/nfet, all of
length 0.15 um).

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - Input inverters, A0 to A3
     - 2/1
     - 0.84/0.42
   * - NAND2s, both halves
     - 2/2
     - 1/1

The change was made in the predecoder's schematic and in the corner's
drawn predecoder row, and was taken in commit 34ee1b6.

2. Measurement
--------------

read_energy ran at tt, 1.8 V and 27 C with the extracted array and
slices and the corner's schematic. Its worse read is row 1's ones word
after a zeros word at row 14, where every address bit changes.

3. Result
---------

The results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - read_energy, row 1 after row 14
     - 6.275 pJ, from 6.428 pJ
     - CI run on 190a91a
   * - Read of row 15 after row 0
     - 6.106 pJ, from 6.206 pJ
     - ``signoff sim`` on commit 34ee1b6
   * - Address to select at ss
     - 1.21 ns, from 0.80 ns
     - row_check on commit 34ee1b6

4. Decision
-----------

The attempt was taken. It saved 0.153 pJ, and with the later select
``make periods`` still read 80 of 80 bits at each corner's minimum period
on commit 34ee1b6. The corner's own sign-off passed with the new
predecoder row. read_energy stays 0.275 pJ over its limit of 6 pJ.
