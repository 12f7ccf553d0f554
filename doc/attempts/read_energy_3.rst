.. ------------------------------------------------------------------
.. read_energy_3.rst: read energy, third recorded attempt
.. ------------------------------------------------------------------

Read energy attempt 3: sense input and a smaller predecoder
===========================================================

1. Change
---------

On top of attempt 2, the sense and replica stages' input nfets and the
predecoder were made smaller still, as the table below gives in
micrometres.

.. list-table::
   :header-rows: 1

   * - Devices
     - Before
     - After
   * - Sense and replica input nfets, width/length
     - 0.8/0.5
     - 0.42/0.35
   * - Predecoder input inverters, pfet/nfet
     - 0.84/0.42
     - 0.42/0.42
   * - Predecoder NAND2s, pfet/nfet
     - 1/1
     - 0.84/0.84

The change was made only in the copy of attempt 2, taken from the
extracted netlists of commit 34ee1b6.

2. Measurement
--------------

read_energy's deck ran on that copy at tt, 1.8 V and 27 C, with its worse
read of row 1's ones word after a zeros word at row 14. A DC sweep of the
sense stage gave its trip point at the five sign-off corners.

3. Result
---------

The read took 6.027 pJ, 0.132 pJ less than attempt 2. With the
0.42/0.35 input nfet the trip point stayed within 0.458 to 0.588 of VDD
at the five corners, against 0.47 to 0.57 with the drawn 0.8/0.5. A
0.42/0.26 nfet took it to 0.447 of VDD at sf.

4. Decision
-----------

The attempt was not taken. It still missed the limit of 6 pJ, it
narrowed the sense stage's trip point margin, and taking it would mean
redrawing the predecoder row and the row and column slices for a row
that stays unmet.
