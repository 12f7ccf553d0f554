.. ------------------------------------------------------------------
.. datasheet.rst: zapsram8 macro datasheet
.. ------------------------------------------------------------------

zapsram8 datasheet
==================

1. Description
--------------

zapsram8 is a 16-word by 16-bit static RAM hard macro in SKY130 for the
retention memory of a battery-powered microcontroller. Every bit is a
decoupled 8T cell. The latch and its write pair are nfet_01v8 and
pfet_01v8 with long-channel pull-ups, and the two-transistor read buffer is
nfet_01v8_lvt, so reads are fast while the stored data leaks little. The
read bitlines are parked at VSS whenever the macro is deselected, so the
low-threshold read buffers draw nothing in standby.

Every access starts at the rising edge of CLK and ends on its own. A read
ends when a replica bitline, discharged by a replica cell that always
stores 1, trips its detector and raises done, which ends sense enable. A
write raises its wordline once the far write driver has driven its pair
and ends after a write replica delay. Whatever the clock does afterwards,
every wordline ends low, so a clock stopped at either level is a retention
state.

The block diagram shows the synthesised controller over the transistor
core.

::

        CLK  CEN  WEN  RST_N  A[3:0]
         |    |    |     |      |
      +--v----v----v-----v------v--+
      |  zapsram8_ctrl (SV)        |<-------------+------+
      +--+----+----+----+----+---+-+              |      |
       pre_n park rwl_en sae wwl_en wde addr[3:0] done   idle
         |    |    |    |    |    |    |          |      |
 +-------v----v----v----v----v----v----v-----------------------+
 |  zapsram8_core   core_ctrl (buffers, interlocks, read done)  |
 |  predecoder 2:4 x2 --> row slice x16 (drawn) --> RWL, WWL    |
 |  array: 16 x 16 bitcell, replica row and column,            |
 |         precharge row of 17 (drawn)                         |
 |  column slice x16 and replica slice (drawn)                 |
 +----^------------------------------------------+-------------+
      D[15:0]                                    Q[15:0]

Every figure below names the run that made it and whether it comes from
the real-number model, the schematic or extracted layouts. "CI run" means
the `.ci/run` on a fresh clone of main at commit 190a91a on 2026-12-26.
In that run every macro bench simulates the array and the row and column
slices extracted from their layouts (capacitance only), with core_ctrl
and the predecoders as schematics with junction areas and 15 fF
estimates on the spines that run through the corner, and the controller
as its synthesised netlist over the kit cells' transistors. Sections 4,
5, 9, 10 and 12 give that run's figures. Sections 6 to 8 and 11 give
those of the CI run on commit b2f18c8 on 2026-12-24, before the row and
column slices were drawn, and of `make curves` where they say so.

2. Pins
-------

The macro's pins are listed below.

========== ========= ===== ====================================================
Pin        Direction Width Function
========== ========= ===== ====================================================
CLK        input     1     Clock. An access starts at its rising edge
CEN        input     1     Chip enable, active low. High parks the read bitlines
WEN        input     1     Write enable, active low. High reads
A          input     4     Word address
D          input     16    Write data
Q          output    16    Read data, held until the next read
RST_N      input     1     Asynchronous reset, active low, forces the deselected state
VDD, VSS   supply          Single supply
========== ========= ===== ====================================================

Q is unknown from power-up until the first read. RST_N clears both access
flops and the CEN latch at once, and resets WEN and A once idle is high,
so that a reset during a write cannot move the row of a falling wordline.
The row written when a reset arrives may hold either word afterwards.

3. Operating conditions
-----------------------

The macro is specified over the conditions below. Its corners are the
kit's process corners at the supply and temperature that the limits give
each of them.

============ ======= ======= ===========
Corner       Process VDD (V) Temperature
============ ======= ======= ===========
tt           tt      1.80    27 C
ss           ss      1.50    -40 C
ff           ff      1.98    85 C
sf           sf      1.50    -40 C
fs           fs      1.50    85 C
============ ======= ======= ===========

The supply range is 1.5 to 1.98 V and the temperature range -40 to 85 C.
Each input is driven by a sky130_fd_sc_hd__buf_2 with 10 fF of wire, and
each Q output drives 10 fF, in every bench.

4. Timing
---------

4.1 Waveforms
~~~~~~~~~~~~~

Inputs are sampled at the rising edge of CLK. Q changes once in a read,
after the access time, and holds until the next read.

::

              ___________                 ___________
   CLK  _____|           |_______________|           |________
             |<-- t_high ->|<-- t_low -->|
        __ ___________________ ____________________________
 A,WEN  __X___________________X____________________________
       t_setup ->|   |<- t_hold
        ______________________________________ ____________
   Q    _________________ last read __________X_ new word __
                 |<------------ t_access ---->|

4.2 Parameters
~~~~~~~~~~~~~~

The timing parameters are given in the table below. Read access runs from
CLK at 50% to Q within 10% of its final level, the slower of a read of 1
after 0 and of 0 after 1, with row 15 and column 15, the farthest cell.
The model sets the cycle by the slower of a read and a write, T =
max(T_read, T_write), as in Eq. (5) of "SRAM Devices and Circuits
Optimization toward Energy Efficiency in Multi-Vth CMOS", where each runs
from CLK to idle, the point at which the macro can start the next access.
The T rows are the model's, and the transistor macro takes longer from
CLK to idle at every corner, so they are not the macro's cycle.

============================== ======= ======= ======= ======= ======= ===============================
Parameter                      tt      ss      ff      sf      fs      Source
============================== ======= ======= ======= ======= ======= ===============================
t_access, CLK to Q (ns)        2.534   5.241   2.047   4.399   3.776   extracted array, slices
t_access, model (ns)           2.497   5.101   2.010   4.297   3.700   model
t_write, WWL to flip (ns)      0.115   0.276   0.081   0.207   0.204   extracted array, slices
T_read, model (ns)             2.47    5.06    1.93    4.30    3.63    model
T_write, model (ns)            3.03    5.48    2.55    6.13    4.31    model
T, model (ns)                  3.03    5.48    2.55    6.13    4.31    model
t_setup, A, WEN, D (ns)        8.0     8.0     8.0     8.0     8.0     tested, extracted array, slices
t_setup, CEN after deselect    2.5     2.5     2.5     2.5     2.5     tested, extracted array, slices
t_hold (ns)                    2.0     2.0     2.0     2.0     2.0     tested, extracted array, slices
t_high, least (ns)             1.0     1.0     1.0     1.0     1.0     tested, extracted array, slices
t_low, least (ns)              6.0     4.0     6.0     6.0     6.0     tested, extracted array, slices
============================== ======= ======= ======= ======= ======= ===============================

The model's error in read access against the transistors is 1.5% at tt,
2.7% at ss, 1.8% at ff, 2.3% at sf and 2.0% at fs (CI run), within the
limit of 15%. The least low phase is 6 ns in every bench's 10 ns period,
and 4 ns in read_access_long at ss, with an 8 ns high phase in a 12 ns
period. Every sign-off bench ran at a 10 ns period or longer.

The shortest clock period at which function_period read back every bit
is given below for each corner, found in steps of 0.5 ns with high and
low phases of half the period (`make periods` on commit 1776ebc, array
and slices extracted, core_ctrl and the predecoders as schematics, the
controller as its synthesised netlist, no mismatch). The same periods
read back every bit again with the present predecoder (`make periods` on
commit 34ee1b6). function_period reads and writes rows 15 and 0 and reads
after a deselected cycle, 80 bits in all, with inputs launched 2.0 ns
after each rising edge, so A, WEN and D met a setup of the period less
2.0 ns, 1.0 ns at ff. At a period 0.5 ns shorter, every corner lost bits
in the design runs of the search on commit 1776ebc.

============================== ======= ======= ======= ======= =======
Parameter                      tt      ss      ff      sf      fs
============================== ======= ======= ======= ======= =======
Minimum period (ns)            3.5     6.5     3.0     7.0     5.0
High and low phase (ns)        1.75    3.25    1.5     3.5     2.5
Bits read back, of 80          80      80      80      80      80
Bits at 0.5 ns shorter, of 80  56      70      56      64      40
============================== ======= ======= ======= ======= =======

function_period never writes straight after a write. At these periods a
write straight after another write failed at tt, ss and sf, where the
second write stored the first write's data. The periods therefore hold
only for sequences in which no write follows a write.

Inputs were launched 2.0 ns after each rising edge in every sign-off bench, so
t_setup was tested at 8.0 ns for A, WEN and D, and t_hold at 2.0 ns; a
read with a 1.0 ns high phase whose inputs moved 0.5 ns after its edge
(function_corners) passed at every corner. A read after a deselected cycle
needs CEN low at least 2.5 ns before its edge, so that the parked bitlines
are precharged; the wake read of function_corners tests exactly that. The
read is self-timed, so the access does not follow the high phase: at ss it
was 5.2410 ns with the 4 ns high phase and 5.2425 ns with an 8 ns one in
the CI run. The controller's own timing after the stock OpenROAD flow on
sky130hd, with done and idle at their arrival times from block runs at ss
and ff and a 5% derate, is in section 9.

5. Energy
---------

Energy per access is switching plus leakage, E = E_switching +
E_leakage, as in Eq. (1) of "SRAM Devices and Circuits Optimization toward
Energy Efficiency in Multi-Vth CMOS", with E_leakage = VDD I_standby T over
the model's cycle T of section 4.2. The model takes the switching charge
of each domain from block runs at the corner: a read of a word whose 16
bitlines all discharge, a read of zeros and a write, and the controller's
charge in a read and a write. The table below gives the model's figures
from the model bench of the CI run.

========= ============= ============== ============= ==============
Corner    Read (pJ)     Write (pJ)     Leakage (pJ)  Model T (ns)
========= ============= ============== ============= ==============
tt        5.31          4.49           0.00002       3.03
ss        3.55          2.98           0.00008       5.48
ff        6.69          6.09           0.00012       2.55
sf        3.49          2.91           0.00002       6.13
fs        3.78          3.17           0.00006       4.31
========= ============= ============== ============= ==============

Read and write include the leakage column, which is the same for both
because the model's cycle is its write's at every corner. The read's
figure is for a word whose 16 bitlines all discharge. Each bitline that
stays high saves one sixteenth of the difference between a read of ones
and a read of zeros.

The leakage share is about 10^-5 of the total at every corner, because the
standby current is tens of nA and the cycle a few ns. The transistor bench
read_energy reads a word that discharges every bitline after its inverse
at an address that differs in every bit, rows 14 then 1 and rows 0 then
15, and takes the worse read. It gave 6.28 pJ at tt in the CI run,
against the limit of 6 pJ, which the macro misses (design note 1.21).
The same read after a step of A0 alone took 5.91 pJ in the CI run on
commit 4a6b1dc, with the predecoder sized before.

6. Standby and idle current
---------------------------

Standby is CEN high through at least one low phase, with the clock then
stopped at either level. Every wordline is then low, the read and write
bitlines are at VSS, precharge is off and Q keeps the last read. The
standby_leakage bench takes the worst of the clock stopped low and high
after a read, a write and a deselected cycle, with all-zero, all-one and
checkerboard data. Idle, the clock stopped low with CEN low, keeps the
read bitlines precharged and is held to the same limit. A clock stopped
high after a read parks the bitlines, because the controller keeps
precharge off for the rest of a high phase in which a read ran.

The worst stop in the CI run on b2f18c8 was the clock stopped high after
a read with all ones stored, 55.2 nA at ff, 1.98 V, 85 C, against the
limit of 1.5 uA and the stretch goal of 0.5 uA (extracted array). That
stop is the idle state, so the read stacks of stored ones leak onto the
precharged bitlines. The deselected stops drew 25.4 to 33.2 nA. The worst
stop splits over the blocks as below. On the drawn slices the CI run gave
a worst stop of 55.2 nA as well, with the clock stopped low after a read
(section 12).

================================================= ==========
Block                                             Current (nA)
================================================= ==========
Bitcell array                                     10.9
Precharge row, with the read stacks of ones       28.0
Decoder and wordline drivers                      2.9
Sense stages and write drivers                    8.6
core_ctrl                                         1.5
Controller                                        3.4
================================================= ==========

The curve below gives the worst stop, the idle stop and the parked stop
with the clock low against temperature at ff, 1.98 V, from the
standby_leakage bench (`make curves` on the sources of commit cb96cb4,
extracted array). The worst stop falls from 55.2 nA at 85 C to 9.3 nA at
-40 C, and the parked stop from 25.8 to 5.6 nA. The model's standby
current, the sum of each block's leakage in the parked state from block
runs, is 25.9 nA at ff, against 25.8 nA for the parked stop on
transistors.

.. image:: standby_temperature.png

7. Hold margin
--------------

The hold margin is the side of the largest square inside the smaller lobe
of the butterfly, with both transfer curves from the same cell instance,
the access devices off and the bitlines at their standby levels. Over 40
fixed-seed mismatch samples at 1.5 V the smallest mean less four sigma was
350.8 mV, at sf and -40 C, against the limit of 150 mV (schematic,
CI run on b2f18c8).

The butterfly below is the nominal cell at sf, 1.5 V, -40 C, whose margin
is 494.5 mV (schematic, `make curves` on the sources of commit cb96cb4).

.. image:: butterfly.png

8. Read waveforms and supply
----------------------------

The figure shows the critical read at tt from the read_access bench on the
extracted array: CLK, the read enable, the read wordline of row 15, the
read bitline of column 15, sense enable at the far output latch and Q15,
with the access of 2.33 ns marked (`make curves` on the sources of commit
cb96cb4).

.. image:: read_waveforms.png

Read access falls as VDD rises at every corner. The curve below comes
from the model, with its parameters from block runs at each corner and
supply (`make curves` on the sources of commit cb96cb4). At 1.5 V the
model gives 4.61 ns at ss and 2.80 ns at ff, and at 1.98 V 2.25 ns at ss
and 1.83 ns at ff.

.. image:: read_access_vdd.png

9. Controller
-------------

The controller is rtl/zapsram8_ctrl.sv, synthesised onto
sky130_fd_sc_hd. The stock OpenROAD flow places and routes the netlist
that every bench simulates, with no port buffer, clock tree, repair,
antenna diode or decap added, on a die of 14.26 um by 40.80 um. Its
figures from the CI run are given below.

============================================ ========== ==========
Figure                                       Limit      CI run
============================================ ========== ==========
ctrl_bench failed checks, 2,202 cycles       0          0
ctrl_reset unknown outputs                   0          0
Routing violations after the stock flow      0          0
Worst setup slack, slow and fast (ns)        at least 0 0.700
Worst hold slack, slow and fast (ns)         at least 0 0.258
Instances changed by the flow                0          0
done arrival, ss and ff (ns)                            4.10, 1.59
idle arrival, ss latest and ff earliest (ns)            5.91, 0.70
============================================ ========== ==========

The flow runs CORNERS slow and fast with the ss_n40C_1v44 and ff_n40C_1v95
Liberty and a 5% derate. done and idle enter as inputs at the arrival
times that block runs give at ss, 1.5 V, -40 C (latest) and ff, 1.98 V,
85 C (earliest). pre_n and park must settle 1.0 ns before the next rising
edge, the precharge row's time to restore a parked bitline at ss. CLK
drives its ten loads with no tree, with a network delay of about 0.3 ns
at the slow corner.

The constraints leave two paths untimed by their structure. The write_tail
latch is enabled by idle or the write flop rather than a clock, and its
ordering (write bitlines held until idle rises) is the interlocks bench's
bitline release. The end of an access from done through the flops' clear
is not timed by OpenSTA, and is held by read_margin against the data
columns and by interlocks for the orderings after it. ctrl_reset also
lists six outputs that follow the unknown CEN and A pins once reset is
released with CLK held low, because the request latches are then open;
these are printed as follows_input and are not counted as unknown.

10. Layout
----------

A Magic script draws the array under ordinary logic rules: the bitcell,
its two replica variants, the 16 x 16 array mirrored in row pairs, the
replica row and column on the far edges and the precharge row of 17 on
the same column pitch. The bitcell is 2.46 um by 4.07 um (10.01 um2). The
array with its supply straps is 43.82 um by 73.07 um, 3,201.9 um2 or
12.5 um2 per data bit, clean in the kit's KLayout DRC deck and in Magic's
full rules, and LVS-matched to its schematic (signoff/array.toml, CI
run).

.. image:: array_layout.png

The row slice holds one row's NOR2 final decoder gate and its read and
write wordline gates and drivers on the 4.07 um row pitch, mirrored in
pairs like the array, and abuts the array's left edge. Each is 8.43 um
wide, and the sixteen cover 8.43 um by 65.63 um. The column slice holds
one column's write driver next to the array and its sense stage below,
2.46 um wide and 30.79 um tall, with D and Q at its own bottom edge. The
replica column's slice holds the replica sense in the sense stage's
place, and the seventeen with their supply straps cover 43.82 um by
30.79 um. SAE, WDE and DETECT run across the slices in metal 3. Each
slice block is clean in both DRC decks and LVS-matched to its typed-out
netlist of xschem blocks, with the drawn array as its load
(signoff/rows.toml and signoff/columns.toml, CI run). The array with both
slices placed by Magic as the core places them was clean in the kit's
KLayout deck and in Magic's full rules.

.. image:: row_layout.png

.. image:: column_layout.png

The corner holds the two predecoders and core_ctrl, 21.30 um by 42.11 um,
below the row slices and left of the column slices. Its done-to-SAE_I
delay with the drawn column slices as its load is 0.28, 0.55 and 0.23 ns
at tt, ss and ff, against 0.6 ns at ss (signoff/corner.toml, CI run). Its
predecoders are sized for switching energy, and an address settles to its
row select in 1.21 ns at ss in the block check of benches/blocks. The
corner with
the array and both slices was clean in both DRC decks, in a check that
ran before the predecoder's devices were narrowed. The macro is not
assembled yet, so there is no LEF, and the macro's benches still hold
core_ctrl and the predecoders as schematics.

.. image:: corner_layout.png

11. Multi-threshold read buffer
-------------------------------

Read-bitline leakage is not the limit that the nfet_01v8_lvt read buffer
leaves. On the transistor macro the self-timed write ends after the
self-timed read at tt, ff, sf and fs, so the write sets the cycle T of
Eq. (5) of "SRAM Devices and Circuits Optimization toward Energy
Efficiency in Multi-Vth CMOS" there, and at ss the read ends later and
sets it. The cell itself flips within 0.28 ns at ss (extracted array,
against the 4 ns limit), but the write waits for the far write driver and
ends after a write replica delay sized for the slowest write under
mismatch, and those set the write's length.

Read-bitline leakage is far from its limits. Droop with fifteen leaking
cells is 1.42% of VDD at ff, 1.98 V, 85 C against 30%, the bitlines are
parked in standby so the read stacks draw nothing there, and the idle
state's 55.2 nA, of which the precharge row with the read stacks of ones
takes 28.0 nA, is 3.7% of the 1.5 uA limit (extracted array, CI run on
b2f18c8).

12. Figures on the drawn slices
-------------------------------

The table below gives the figures measured with the array and the row and
column slices extracted, capacitance only, in the CI run, which ended in
SIGNOFF PASS on every block configuration and in SIGNOFF OPEN on the
macro's, where read_energy misses its limit and stands in signoff/pending.

============================================ ========== ========== ======================
Figure                                       Limit      Value      Run
============================================ ========== ========== ======================
Read access at ss, 4 ns high phase (ns)      at most 8  5.24       CI
Read access at ss, 8 ns high phase (ns)      at most 8  5.24       CI
Read energy at tt (pJ), missed               at most 6  6.28       CI
Standby current at ff, 1.98 V, 85 C (nA)     1,500      55.2       CI
Row slice, RWL_EN to RWL15 at ss (ns)        0.6        0.30       CI, rows
Column slice, SAE to Q at 90% at ss (ns)     0.8        0.73       CI, columns
Corner, DETECT to SAE_I at ss (ns)           0.6        0.55       CI, corner
Least read margin, 30 samples (ns)           at least 0 0.154      CI
============================================ ========== ========== ======================

The worse read of read_energy splits over the blocks' supplies into
0.60 pJ in the controller, 1.78 pJ in core_ctrl, 0.43 pJ in the
predecoders and row slices, 1.49 pJ in the precharge row and 1.98 pJ in
the column slices with the 16 Q loads. After a read that ends in the high
phase, the bitlines park until CLK falls and precharge starts in the low
phase, so the low phase must hold the precharge of a parked bitline,
1.0 ns at ss.
