.. ------------------------------------------------------------------
.. design_review.rst: plan review findings and their tests
.. ------------------------------------------------------------------

zapsram8 design review
======================

1. Findings
-----------

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. A second reading of the plan later added cases
C1 to C3. Each finding below is listed with the case that fails, its
severity, the fix taken and the test or run that covers it. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - D reached the write drivers straight and the address latches reopened
       while the enables fell, so a bench that launches the next word at
       t_hold wrote it into the previous row.
     - Serious
     - Each write driver latches D while WDE is low and holds it while WDE
       is high. The controller's input latches open while CLK is low, and
       core_ctrl holds the decoder's address while IDLE is low (R20).
     - Every pattern launches inputs exactly t_hold (2 ns) after the rising
       edge. function_full and function_corners, see the results table.
   * - R2
     - d_cosim bridges at their defaults assume 3.3 V, so the RTL controller
       never saw a clock at 1.5 V.
     - Serious
     - adc_bridge switches at vdd/2 with 1 ps delay, dac_bridge swings 0 to
       vdd with 100 ps edges, d_cosim delay 10 ps. The RTL wrapper counts
       CLK rising edges.
     - function_corners at all five corners. bits_correct is withheld
       unless the edge count equals the edges driven.
   * - R3
     - A clock stopped with CEN low leaves every bitline precharged and
       leaking, and a clock stopped high lets a bitline droop without limit.
     - Serious
     - Standby is CEN high through a low phase, with the clock then stopped
       at either level. Idle current with CEN low and the longest high
       phase are stated in the datasheet.
     - standby_leakage stops the clock low and then high, with CEN high
       and with CEN low, and takes the worst. The self-timed read of R11
       sets the sense instant whatever the high phase, and rbl_droop
       prints the droop rate.
   * - R4
     - Standard-threshold peripheral pull-ups put the periphery at 0.4 to
       1.0 uA.
     - Serious
     - Every peripheral PMOS that is off in standby is pfet_01v8_hvt.
     - ``make devices`` (device off currents). standby_leakage prints each
       block's share from its own supply source.
   * - R5
     - A 0.42/0.15 pfet_01v8 pull-up leaks up to 3.7 nA at ff, 85 C.
     - Serious
     - Bitcell pull-ups are pfet_01v8 0.42/0.35, which leak 7 pA there.
     - ``make devices`` runs the one-cell leakage deck at ff with both data
       values. hold_margin at fs, 85 C.
   * - R6
     - Park could pull RBL down before SAE had fallen at the far latch, so
       the last read before standby was lost.
     - Moderate
     - Park, like precharge, starts only after IDLE rises.
     - Both function benches end with a read of a word holding zeros, a
       deselected cycle and a stopped clock, and gate on Q after the stop.
   * - R7
     - The plan called the read path non-inverting while the skewed
       inverter inverts.
     - Moderate
     - The read path has one inversion, at the skewed inverter.
     - read_access prints no figure unless Q ends above 90% of VDD after a
       read of 1 and below 10% after a read of 0.
   * - R8
     - A transparent output latch let Q fall and recover on every read of 1
       after 1.
     - Moderate
     - The sense stage's output register samples SO at the fall of SAE.
     - read_access requires Q above 90% through the read of 1 after 1.
       read_energy reads its word after the inverse.
   * - R9
     - RST_N forced only the CEN latch, so with the clock held high the
       address stayed unknown.
     - Moderate
     - Every controller latch resets to the deselected state. Q is unknown
       until the first read.
     - ctrl_reset (row ctrl_reset), with CLK held high and held low. It
       found park unknown in reset with the clock low (design note 2.5),
       now fixed.
   * - R10
     - The read budget put 0.5 ns in the controller and ignored the sense
       instant.
     - Moderate
     - 4 ns high phase, budget reallocated.
     - read_access prints the controller, wordline, bitline and sense
       instant intervals beside t_access_ns.
   * - C1
     - RST_N in a row 15 write cleared A to 0 while WWL_EN was still
       falling, so WWL[0] could pulse with row 15's data on the bitlines.
     - Serious
     - The CEN latch is set at once. The WEN and A latches reset only while
       IDLE is high, and WDE is held after a write until IDLE rises, so the
       bitlines stay driven until the wordlines have fallen.
     - function_corners resets the controller in a row 15 write, then reads
       word 0 (gate word0_after_reset).
   * - C2
     - No bench read the memory after standby, and no bench used the
       2.5 ns CEN setup that wakes a parked bitline.
     - Serious
     - None needed in the circuit so far. The bench now covers it.
     - function_corners stops the clock, lowers CEN 2.5 ns before the next
       edge and reads row 15 and row 0 (gates wake_read and wake_read_row0).
   * - C3
     - A checkerboard depends only on A[0], so rows that alias each other
       passed the full pattern.
     - Serious
     - function_full writes every row, then reads each row and writes its
       inverse in ascending order, then reads every row.
     - tests/test_patterns.py replays the pattern on an ideal memory with
       aliased decoders and sees errors.

2. Findings on the first cut and the self-timed change
------------------------------------------------------

The landed first cut was reviewed from its netlists and waveforms, which
gave R11 to R17 and changed the architecture to self-timed access. The
change was reviewed again, which gave R18 to R22. Each finding is listed
below with its fix and the run that covers it. The figures named here are
those of the sign-off run given in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R11
     - SAE fell with CLK, so read access at ss was the 4 ns high phase plus
       1.2 ns, and a weak read path did not move it.
     - Serious
     - A replica row and column, whose active replica cell discharges the
       replica bitline into a detector in core_ctrl that trips below the
       data sense trip point and raises DONE. core_ctrl ends SAE_I at the
       root of its spine on DONE, and DONE clears the controller's read
       flop.
     - read_access_long (8 ns high phase, 12 ns period) at ss as the
       project row read_access_long_high. read_margin with 30 samples at
       every corner. Fixed.
   * - R12
     - With CEN low and the clock stopped the sense stages' lvt pull-ups
       drew 5.92 uA at ff.
     - Serious
     - A pfet_01v8_hvt 2/0.15 header in series with the lvt pull-up, on
       only while SAE is high, and an nfet_01v8 0.42/0.5 that holds SO low
       while SAE is low.
     - standby_leakage stops the clock high and low after a read, a write
       and a deselected cycle, with CEN low through the read's stops, and
       takes the worst. Fixed.
   * - R13
     - The write wordline rose before the write drivers, so every written
       cell passed through Q = QB = 0.
     - Serious
     - WWL_EN_I waits for the replica column's WBLB_R, which a replica
       write driver at the far end of the WDE_I spine drives high.
     - write_time runs to the rising storage node and withholds its figure
       if an unchanged write takes the high node below 80% of VDD.
       write_margin with 30 samples at sf and fs. interlocks row
       interlocks_write_wordline. Fixed.
   * - R14
     - Precharge was enabled by the condition that opens the CEN latch, so
       it fell at the entry to a deselected cycle.
     - Moderate
     - In the low phase the controller precharges or parks only where the
       CEN pin agrees with the CEN latch, and park also waits for the
       access flops.
     - function_full and function_corners count falls of PRE_N_I in each
       deselected cycle's window (gate precharge_in_deselect). read_energy
       follows its read with a read. interlocks row interlocks_deselect.
       Fixed.
   * - R15
     - Precharge-off raced the read wordline at ff, and the control spines
       and the controller's transistors had no parasitic load.
     - Moderate
     - RWL_EN_I waits for PRE_N_I through a long-channel NAND input. Each
       spine carries 15 fF in the core's netlist, and the controller is
       written flat at transistor level with junction areas.
     - interlocks rows interlocks_read_wordline and
       interlocks_precharge_after_idle with 30 samples at every corner.
       Fixed.
   * - R16
     - precharge, sense, write_driver, wl_driver, core_ctrl and the decoder
       were typed out by scripts as grids with net labels.
     - Moderate
     - The six blocks are xschem schematics with wires. The schematic
       scripts are gone, and scripts/gen_core.py types out only the array
       and the core's top level.
     - Netgen compared each redrawn netlist with the previous one once.
       precharge, write_driver, decoder and wl_driver matched uniquely.
       sense differed only by the header, the SO hold device and their
       node. core_ctrl, whose circuit changed, matched its new reference
       netlist. Fixed.
   * - R17
     - The design decks named the kit's install path.
     - Minor
     - The design and block decks reach the kit through $PDK_ROOT, which
       ngspice expands in .lib and .include lines.
     - ``make devices`` and ``make blocks``. Fixed.
   * - R18
     - At ss a read's IDLE rises after CLK falls, while the CEN latch still
       holds the read's CEN, so precharge started for about 1 ns before a
       deselected cycle.
     - Serious
     - As R14, precharge in the low phase needs the CEN pin to agree with
       the CEN latch.
     - interlocks runs a read with a 1 ns high phase into a deselected
       cycle at every corner, row interlocks_deselect. Fixed.
   * - R19
     - A clock stopped high after a write kept its wordline high.
     - Moderate
     - A write ends on DONE after the write replica delay, whatever CLK
       does.
     - standby_leakage stops the clock high after a write. write_margin
       checks the delay against the flip under mismatch. Fixed.
   * - R20
     - Input latches enabled by CLK low and IDLE are a gated clock that
       the flow would time only with a false input delay.
     - Moderate
     - The input latches open on CLK low alone, and core_ctrl holds the
       decoder's address in latches that are transparent only while IDLE
       is high and neither access enable is.
     - interlocks row interlocks_address_hold. ctrl_flow rows ctrl_route,
       ctrl_setup_slack and ctrl_hold_slack, with done and idle at their
       arrival times from block runs at ss and ff.
   * - R21
     - Resetting WEN and A whatever CLK does brought back C1, and the new
       flop was not reset.
     - Moderate
     - WEN and A reset only while IDLE is high, and RST_N clears both
       access flops.
     - function_corners resets in a row 15 write (gate
       word0_after_reset). interlocks row interlocks_reset. ctrl_reset, and
       ctrl_bench's resets in a read and in a write.
   * - R22
     - An hvt or long sense pull-up puts the trip point outside 0.45 to
       0.6 of VDD at sf or fs.
     - Moderate
     - The lvt pull-up stays, with the hvt header of R12 in series. The
       header is 2 um wide and moves the trip point by at most 0.007 of
       VDD.
     - The sense block check prints the trip point at every corner, 0.471
       to 0.568 of VDD. Fixed.

3. Findings on the signed-off macro and the plan beyond it
----------------------------------------------------------

The signed-off macro was reviewed from its netlists and waveforms, and
the plan beyond the specification by reading, which gave R23 to R32.
R29 is fixed with the corner. R26 to R28, R30 and R32 belong to the
whole macro and the retention mode, and are open. C4 and C5 came later
from runs of the built macro. The figures named here are those of the
sign-off run given in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R23
     - A read whose IDLE rose just before CLK fell, followed by a
       deselected cycle, restarted precharge, and the falling edge parked
       the bitlines again inside the deselected cycle.
     - Moderate
     - The controller's read_tail latch keeps the request off for the rest
       of a high phase in which a read ran, so the bitlines park after
       such a read, and precharge starts only in the low phase from the
       CEN latch where it agrees with the pin. No stop state leaves a read
       bitline floating.
     - deselect_race steps the high phase so that IDLE rises from 0.5 ns
       before to 0.5 ns after the falling edge, rows race_deselect and
       race_overlap at every corner and race_deselect_low_supply and
       race_overlap_low_supply at ff, 1.5 V. The controller before the fix
       gave -1,359 mV (design note 2.7). Fixed.
   * - R24
     - The replica path did not track the data path, so 0.8 ns of the ss
       access was spent waiting.
     - Moderate
     - The detector and the delay after it are a replica sense stage built
       from the sense path's devices, in the replica column's slice, with
       DETECT drawn back beside SAE.
     - read_margin with 30 samples at every corner: least 0.174 ns at ff,
       0.637 ns at ss on the schematic. Every sample holds. The goal of at
       most 0.5 ns at ss is not met (design note 1.14, signoff/pending).
       Open.
   * - R25
     - Read energy had the least margin of any row, and drawing adds wire.
     - Moderate
     - read_energy prints each block's share from its own supply. The
       sense clocking, the Q buffer and core_ctrl's PARK_I, PRE_N_I,
       RWL_EN_I and SAE_I drivers were cut (design note 1.17).
     - read_energy on the drawn slices, split in the README. The 4 pJ
       target is not met and stays in signoff/pending. Open.
   * - R26
     - CI over its target, and the interlocks bench draws 10 samples a
       corner where the plan asks for 30.
     - Serious
     - The block configurations run one after another beside the macro's
       six workers. The lighter interlocks bench is not built (design note
       3.15).
     - The CI run on 190a91a took 62 min 53 s and 394.4 CPU-minutes,
       interlocks 88 of them (README). Open, in signoff/pending.
   * - R27
     - The datasheet gives no minimum clock period.
     - Minor
     - function_period reads and writes rows 15 and 0 at each corner's
       period, with half-period phases. The datasheet gives each corner's
       shortest passing period in steps of 0.5 ns, for sequences in which
       no write follows a write.
     - `make periods` on commits 1776ebc and 34ee1b6, a design run on the
       core with the schematic corner. Not yet a sign-off row on the
       assembled macro. Partly fixed, in signoff/pending.
   * - R28
     - CI cannot fall to 150 CPU-minutes with whole-macro benches.
     - Serious
     - Not built. The critical-path array of the corner benches is not
       drawn.
     - 394.4 CPU-minutes in the CI run on 190a91a. Open.
   * - R29
     - The routed controller would not be the netlist the benches simulate.
     - Serious
     - The flow reads the Verilog of the Yosys run that writes the benches'
       netlist and holds every cell and net. It adds no port buffer, clock
       tree, repair cell, diode or decap (design notes 2.8 and 2.9).
     - ctrl_flow row ctrl_netlist_changes, 0 in the CI run, beside the
       locked routing, setup and hold rows. Fixed.
   * - R30
     - Leaving retention with every input at VSS writes zeros into row 0.
     - Serious
     - Retention issue.
     - Open.
   * - R31
     - The column slice's row and energy share ignored the Q wire.
     - Moderate
     - The column slice puts D and Q at its own bottom edge, and its row
       runs on the extracted Q wire with 10 fF. The controller's die is
       14.26 um wide, against the corner's 21.30 um. The pin routes come
       with the macro.
     - signoff/columns.toml row column_clock_to_q at ss. The pin routes'
       energy waits for the macro's own read access bench. Partly fixed.
   * - R32
     - A full retention sequence at five corners is too long for CI.
     - Moderate
     - Retention issue.
     - Open.
   * - C4
     - read_energy moved A0 alone. A read after a row whose address
       differs in every bit took 6.43 pJ at tt (design note 1.21).
     - Serious
     - Predecoder sized for energy. Three attempts missed 6 pJ (design
       note 1.21).
     - read_energy's every-bit steps. Open, in signoff/pending.
   * - C5
     - The datasheet's minimum periods and cycle figures claimed more than
       their runs showed.
     - Minor
     - Each claim is narrowed to its run.
     - Datasheet sections 4.2, 5 and 11. Fixed.
