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
       is high. The controller's input latches open only while CLK is low
       and IDLE is high.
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
     - standby_leakage stops the clock low and then high and prints
       i_idle_ua. rbl_droop prints droop_rate_mv_per_ns and
       longest_high_phase_ns.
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
     - ctrl_reset, not built yet (listed in signoff/pending).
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
       IDLE is high, and WDE follows the latched WEN, so the bitlines stay
       driven until the wordlines have fallen.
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
