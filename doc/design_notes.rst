.. ------------------------------------------------------------------
.. design_notes.rst: design failures met, with cause and fix
.. ------------------------------------------------------------------

zapsram8 design notes
=====================

1. Circuits
-----------

1.1 Sense trip point out of its window
   With hvt or standard-threshold pull-ups the skewed inverter's trip point
   left 0.45 to 0.6 of VDD at sf or fs, because the trip point follows the
   corner's n/p threshold skew. A long-channel pfet_01v8_lvt 0.42/0.35 pull-up
   against an nfet_01v8 0.8/0.5 keeps it between 0.47 and 0.57 of VDD. The
   pull-up is on in standby, where RBL is parked, so its low threshold costs
   no standby current.

1.2 Sense clock to Q too slow
   The first output register took 0.54 and 0.69 ns from the fall of SAE to Q
   at ss, because a minimum SAE inverter drove about 3 um of gates and the
   slave had an extra inverter before Q. The slave now drives the Q buffer
   from its clocked node, and the SAE inverter, slave input and Q buffer
   were widened, giving 0.39 and 0.33 ns.

1.3 Output register open on the rising edge of SAE
   Feeding the slave from the master's output removed the clock-overlap
   immunity of the clocked-inverter pair. The master now opens on a second
   local SAE inverter, after the slave has closed.

1.4 Write driver too slow
   WBL reached 90% of VDD 0.62 ns after WDE at ss, later than the wordline.
   A 3 um hvt driver pull-up and 1.26 um NAND gates bring it to 0.39 ns.

1.5 Precharge and park overlapped at ff
   The first break-before-make in core_ctrl let PARK_I rise 1.8 ps before
   PRE_N_I had reached 90% of VDD at ff, and PRE_N_I took 1.18 ns to fall
   from standby at ss. A 0.5 um long PRE_N_I input in the park NAND raises
   its trip point, and wider NOR pull-ups and final inverters speed the
   precharge path. The gaps are now positive at all five corners and the
   fall from standby takes 0.61 ns at ss.

1.6 IDLE rose late
   IDLE rose 1.09 ns after SAE at ss through three 0.84 um hvt pull-ups in
   series in its NOR3. Widening them to 3 um brought this to 0.82 ns, and a
   1.5 um pull-down on the replica WWL input keeps IDLE low until the replica
   wordline is below 10% of VDD.

1.7 Write wordline fell slowly
   With a 1.5 um pull-down WWL took 0.6 ns to fall below 10% at ss, which
   delays IDLE and the release of the write bitlines. A 2.5 um pull-down
   brings it to 0.49 ns.

1.8 Sense stages leaked through their lvt pull-ups when idle
   With CEN low and the clock stopped, RBL is precharged, and the sense
   stage's pfet_01v8_lvt 0.42/0.35 pull-up, though off, leaked about 370 nA
   a column at ff into its on pull-down, 5.92 uA in all. A pfet_01v8_hvt
   2/0.15 header in series, on only while SAE is high, brings a column to
   0.27 nA and moves the trip point by at most 0.007 of VDD. An nfet_01v8
   0.42/0.5 holds SO low while SAE is low, because SO would float with the
   header off and RBL parked. The header's gate load slowed clock to Q at
   ss from 0.39 to 0.46 ns until the SAE_B inverter's pull-up went from
   1.26 to 2.1 um.

1.9 Write replica delay far too long at ss
   A first write replica delay of six inverters of 0.42/1.0 um took about
   8 ns at ss, so a write did not end within its cycle, its DONE cleared
   the next read's flop and the read was lost. Four inverters of 0.42/0.5
   um give 0.65 to 2.0 ns over the five corners, still three to nine times
   the slowest write.

1.10 Read margin thin at ff
   With the detector's output going straight to the DONE gates, the
   replica's DONE rose only 6 ps after the read-1 column's SO reached 90%
   of VDD in one of 30 samples at ff, and 18 ps after it at ff with high
   res and cap. A wider detector pull-down (2 um, trip point 0.34 to 0.46
   of VDD) and two long-channel inverters after it move DONE to 0.19 ns
   after SO at ff, and read access at ss from 4.0 to about 4.4 ns.

1.11 DONE pulsed when the replica bitline left park
   The first detector gate took DONE from the detector and PARK_X, so while
   a wake read released park, the still parked replica bitline raised DONE
   for about 350 ps at tt until precharge lifted it. A rising edge inside
   that pulse would have been dropped. DONE is now gated by the replica
   read wordline, so it is high only in a read.

1.12 A short high phase passed the next address
   The core's address latches were transparent while IDLE was high. In two
   of ten samples at ss the controller's flop raised RWL_EN only 0.2 ns
   after a 1 ns high phase had ended, so the input latches reopened and
   the next address reached the decoder before IDLE fell, and row 15's
   read wordline pulsed and fell again. The latches now close as soon as
   the controller raises RWL_EN or WWL_EN, through a NOR3 of IDLE_N and
   the two enables, and the address hold margin in that case is 0.28 ns
   or more.

1.13 Replica detector leaked with its header held on
   A replica sense with its hvt header held on, as the sense stage's is
   in a read, leaked 368 nA at ff through its lvt pull-up on the
   precharged replica bitline, because nothing in the replica column
   tells idle from the start of a read. The header, hvt 0.84/0.15, is now
   gated by the replica bitline itself. The stage leaks 9 pA and trips
   at 0.36 to 0.51 of VDD.

1.14 Replica path still slower than the data path at ss
   With the detector and its delay built from the sense path's devices,
   read_margin_time went from 0.743 to 0.637 ns at ss, with 0.174 ns
   least at ff (30 samples a corner, schematic). The header gated by the
   replica bitline turns on only near half of VDD at ss, and gate delays
   grow 2.8 times from ff to ss against 2.0 times for the bitline. The
   goal of 0.5 ns at ss is not met and stays in signoff/pending.

1.15 DETECT driver too weak for its wire
   A minimum inverter into the 15 fF estimate of the detect wire took
   0.97 ns at ss. The replica sense now drives it with the Q buffer's
   devices.

1.16 SO holder cost more than it saved
   Without the nfet that held SO low while SAE is low, SO stays high
   until the next precharge, so the lvt pull-up's charge is drawn through
   the read bitline (57 fJ more in the precharge row), but the columns
   save 89 fJ. The holder stays out.

1.17 Read energy over its limit once the slices were drawn
   Three attempts were recorded against the project's target of 4 pJ at
   tt. The first resized the sense clocking (header 0.84, SAE_B inverter
   1.26 / 0.42, no SAE_D stage, slave input 1.26) and the SAE_I pull-up,
   from 5.67 to 5.29 pJ on the schematic with the parking controller. The
   second, in a copy, also took the slave input to 0.84 and the PARK_I
   driver to 2 / 1.5, for 5.05 pJ, but cost 0.1 ns of read access at ss
   and left Q's fall at ss within 0.05 ns of the column slice's row, so
   it was not taken. Drawing the slices then raised the figure to 6.13 pJ,
   over the specification's 6 pJ, with the columns at 2.01 and core_ctrl
   at 1.77 pJ. The third took the PARK_I, PRE_N_I and RWL_EN_I drivers to
   2 / 1.5, 4 / 1.5 and 4 / 1.5, the SAE_B pull-up to 0.84 and the Q
   buffer to 1.26 / 0.55, for 4.94 pJ on the schematic and 5.97 pJ on the
   drawn slices, with read access at ss unchanged. The precharge row
   (1.47 pJ) and the 16 Q loads (0.52 pJ) are fixed by the bench, so the
   4 pJ target needs a new read path and stays in signoff/pending.

1.18 Predecoder too slow with the decoder's sizes
   With the decoder's 0.84 um NAND2s driving the 65 um predecoded lines
   of the row slice, select settled in 0.95 ns at ss against 0.82 ns for
   the decoder. The predecoder NAND2s and inverters went to 2 um and the
   row NOR2 pull-ups to 1.68 um, for 0.80 ns and less standby current at
   ff.

1.19 Sense enable ended late on the drawn spine
   On the drawn corner with the extracted column slices as its load, DONE
   to the fall of SAE_I took 0.79 ns at ss against the corner's 0.6 ns,
   where the schematic with estimated spines gave 0.49 ns. The slices put
   about 65 fF of spine on SAE_I and 12 fF on DETECT, and with every wire
   of the corner itself removed from the netlist it still took 0.61 ns, so
   no drawing of the corner could meet it. The READ_DONE_N pull-downs went
   from 0.84 to 1.68 um and the pull-up of SAE_X that READ_DONE_N drives
   from 1.68 to 3.36 um, which gave 0.55 ns at ss in the corner's own
   sign-off run.

1.20 Read energy over its limit with the drawn corner in the core
   With the extracted corner in place of the core_ctrl and predecoder
   schematics, read_energy gave 6.21 pJ at tt against its limit of 6 pJ
   (``signoff sim signoff/zapsram8.toml read_energy --corner tt`` on the
   branch corner-core, commit 4badd0b). core_ctrl's share rose from 1.61
   to 1.79 pJ and the rows' from 0.27 to 0.30 pJ. The corner's wires
   carry 5 to 14 fF on each of about ten nets that switch in a read
   (RWL_R, RWL_EN, RWL_EN_I, PRE_N_I, PARK_I, IDLE_N, the address latches'
   enables and the latched address), where the schematic had 15 fF only on
   the four address bits. The same branch met interlocks at tt and the
   deselect race at ff, 1.5 V. The macro's benches keep the schematic
   corner until a read saves about 0.3 pJ elsewhere.

1.21 Read energy over its limit when every address bit changes
   read_energy once read its ones word at row 0 after zeros at row 1, so
   A0 alone moved. After a row whose address differs in every bit, the
   same read took 6.428 pJ (row 1 after row 14) and 6.206 pJ (row 15
   after row 0) at tt against the limit of 6 pJ (``signoff sim`` on
   commit 901f686). A copy of the deck that held the address through the
   measured cycle gave 5.63 pJ, so the step to the next address cost
   0.80 pJ: 0.31 pJ in core_ctrl's address outputs, each with its 15 fF
   wire estimate and the predecoder's inputs, 0.30 pJ in the predecoded
   lines, 0.11 pJ in the controller's address latches and 0.09 pJ in the
   predecoder's inverters, the row slices' NOR2 gates and core_ctrl's
   latches, from a copy with one supply source for each driver.
   Three attempts are recorded, each on a page of its own. "Read energy
   attempt 1: predecoder sized for switching energy" was taken. "Read
   energy attempt 2: row slices, precharge and sense clocking" and "Read
   energy attempt 3: sense input and a smaller predecoder" were tried only
   in copies and were not taken. Without the controller's address latches
   a copy saved 0.21 pJ, but the decoder would then follow A until
   core_ctrl's hold closes, about 1 ns after CLK at ss, which the 0.5 ns
   hold of the benches' short read would break. Holding park off saved
   0.14 pJ in a copy, but a clock stopped high after a read would then
   leave the bitlines floating. read_energy stays in signoff/pending.

2. Controller
-------------

2.1 Latch resets lost in elaboration
   read_slang turned the reset latches into plain latches with the reset
   folded into enable and data, which races when reset is released. The
   synthesis script now uses read_slang as a language check only and lets
   Yosys's own SystemVerilog frontend elaborate, which keeps the resets, so
   the latches map onto sky130_fd_sc_hd__dlrtp_1.

2.2 Two ports on one net
   rwl_en and sae are the same function and came out on one net, which a
   SPICE subcircuit can't carry as two ports. sae now gets a buf_1 of its
   own, and the netlist converter refuses two ports on one net.

2.3 Reset in a write released the bitlines early
   With WDE derived from the decoded write request, RST_N in a write's high
   phase dropped WDE at once while the wordline was still high, breaking the
   ordering that holds the bitlines until every write wordline has fallen.
   WDE now follows the latched WEN, which reset moves only while IDLE is
   high.

2.4 Park pulsed at the start of a short read
   A read whose high phase ended before it reached its wordline left IDLE
   high after CLK fell, so with the CEN pin already high for the next
   deselected cycle the controller raised park for about 0.4 ns at ss.
   Park now also waits for both access flops to be clear.

2.5 Park unknown in reset with the clock low
   The reset test found park unknown at the end of a reset with CLK held
   low and CEN unknown. The CEN latch resets to the deselected state, but
   the deselect term also reads the CEN pin while CLK is low, and an
   unknown pin made it unknown. Reset now stands in for the pin in that
   term, so park is high in reset at either clock level. With RST_N high
   the logic is unchanged.

2.6 Output delay of the flow's controls
   A first constraint gave every control a 2.0 ns output delay, which has
   no basis in the core, and the slow corner then failed by 0.2 ns from the
   CEN latch to pre_n and park. pre_n and park now carry 1.0 ns, the
   precharge row's time to restore a parked bitline at ss, and the enables
   and address are due at the edge, because they act only through the
   access flops after it.

2.7 Precharge cut short by the fall of CLK
   A read whose IDLE rose just before CLK fell restarted precharge from
   the CEN latch, which still held the read's selection, and when the next
   cycle was deselected the falling edge parked the bitlines again within
   a few hundred picoseconds. The deselect race bench, run with
   ``signoff sim signoff/zapsram8.toml deselect_race --corner ff --at
   vdd=1.5`` on the controller of commit 368f009, gave -1,359 mV there,
   and 144 mV with the fix. A read_tail latch now marks a high phase in
   which a read ran and keeps the request off until CLK falls, so the
   bitlines park after such a read and precharge starts only in the low
   phase, where the CEN latch and the pin agree. Precharge and park are
   now one request and its inverse, and the CEN latch's reset keeps that
   request off in reset at either clock level, so the reset term of 2.5
   went. A read now always ends with its bitlines parked or precharged by
   the low phase, whatever data it read.

2.8 Flow timed the read_tail latch as gated clocks
   Synthesis built the read_tail latch of 2.7 from CLK through two AND
   gates with read_q and RST_N, so OpenSTA timed those gates as gated
   clocks whose enables change in the high phase, and clock-tree
   synthesis put a tree of clkbuf_4 cells on each gate's output. The CI
   run on commit 3845973 then failed in the flow with -2.21 ns from the
   latch to park, through cells that no bench simulated. read_tail now
   clears on CLK alone and loads RST_N as its data, which maps to one
   dlrtp_1 with its reset on CLK and its gate on read_q. Twelve random
   Icarus runs of 200,000 steps each against the former RTL gave no
   difference at any output. The flow now places and routes the
   synthesised netlist as it is (2.9).

2.9 The flow changed the netlist that the benches simulate
   The flow synthesised the RTL again and added port buffers, timing
   repair and clock-tree cells, none of which a bench saw. It now reads
   the Verilog written by the same Yosys run as the benches' netlist,
   holds every cell and signal net, adds no port buffer, clock tree,
   antenna diode or decap, and writes the final logic netlist without
   its tap and fill cells, which ctrl_flow compares with the synthesised
   one as netlist_changes. A run with port buffers and the hold removed
   gave 39 changes. The platform's power grid repeats every 27.2 um and
   does not fit the controller's die, so a grid of its own keeps the
   platform's layers and widths with one strap pair each way. The
   platform places no well tap on rows narrower than 14.26 um, which sets
   the die's width.

2.10 Held cells stopped the flow's supply and tree steps
   With every cell and net held from the start, global_connect left the
   cells' supply pins open (ODB-0383), held supply nets were skipped the
   same way (ODB-0379), and clock-tree synthesis stopped when it tried to
   reconnect a held flop (ODB-0370). The hold now covers signal nets only,
   is lifted after the floorplan's repair so that the power grid can tie
   the supply pins, and is set again after it, and the tree builder is
   told to skip CLK. The flow also rounds the core up to its 2.72 um row
   grid, so a half-row margin became a whole row and the outer rails left
   the die; the core now keeps one row of margin above and below.

3. Simulation and measurement
-----------------------------

3.1 Operating point of the whole macro took minutes
   With 512 initial conditions on the cells the operating point of the
   macro took about 200 s with ngspice's default Sparse solver, longer than
   the 110 ns transient after it. The macro benches now start with ``uic``
   from the cells' initial conditions and let the rest of the circuit
   settle during the reset cycle, and the configuration selects KLU, which
   halved the transient time.

3.2 A monostable cell got a positive hold margin
   The rotated-curve method takes the largest diagonal gap on either side
   of the curves' crossing, which for a cell with one stable state still
   gives two positive gaps. The margin script first checks that the loop
   has a regenerative crossing and gives zero otherwise.

3.3 Ringing supply current in block decks
   With trapezoidal integration the supply current of the row blocks swung
   by 29 uA from point to point, so a standby average meant nothing. The
   block decks use Gear integration.

3.4 Measures that ngspice dropped
   A deck with both .dc and .tran printed only one analysis's netlist
   measures, and vectors of an op vanished after the next analysis. The
   sense check keeps its measures in a control block and its supply in a
   variable.

3.5 Droop read as negative
   The first droop measure compared the bitline with VDD, but the rise of
   the precharge gate couples RBL about 75 mV above VDD at ff, so the droop
   came out as -2.4% and a lone maximum met only by a negative figure is
   no pass. Droop now runs from the bitline's highest level after precharge
   ends to its level at the sense instant.

3.6 Standby bench ran out of memory
   The kit's models take about 0.8 MB for every transistor, so one macro
   needs about 2.5 GB in ngspice, and a first standby bench with four
   macros side by side was killed at 6.6 GB while other benches ran. The
   bench now reruns one macro for each data pattern through alterparam, and
   sign-off runs at most seven simulations at once.

3.7 Netlist measures are not seen by a control block
   write_time first kept its measures in the netlist and tested them in a
   control block, but ngspice gives a control block no vector of a netlist
   measure and reran the parameter measures with an insertnumber error.
   The measures now run in the control block, which reads each bench's
   label times through .csparam lines that the pattern script writes.

3.8 Interlock bench moved CEN after the clock fell
   The first interlock bench ran its short read with a 1 ns high phase and
   the usual 2 ns hold, so CEN for the deselected cycle arrived after CLK
   had fallen and the precharge it then saw was legal. That read now holds
   its inputs for 0.5 ns, which puts the deselect on the CEN pin before the
   falling edge at every corner, as the 4 ns high phase does at ss.

3.9 Deselect margin measured on the precharge line's own rise
   The interlock bench first took the lowest PRE_N_I from the moment the
   read took it through 90% of VDD, so the window began on the rising edge
   itself and the margin read 11.6 mV in one sample at tt, an artefact of
   where the window started. The window now starts 0.5 ns later, and the
   bound stays at 90% of VDD. The margin is then 143 mV or more.


3.10 Sign-off run grew past 30 minutes with the extracted array
   The extracted array adds 7,886 capacitors to every macro simulation,
   and function_corners at tt took 337 s against 268 s on the schematic
   when both ran side by side, so the sign-off run took 38 minutes on 8
   cores. Three remedies were tried and none was taken. A 0.2 ns
   transient step in place of 0.1 ns saved 6% of function_corners, and a
   0.1 ns step in place of 0.05 ns moved the interlock margins at tt by
   up to 29 ps, too much for margins of 0.2 ns. The heavy benches already save
   only the nodes that they measure. An eighth worker does not fit,
   because a macro simulation holds 2.8 GB, and at one reading during the
   run seven workers held 19 of the machine's 23 GB. The model bench, the
   controller's bench, reset test and flow and two more planted faults
   add about 50 CPU-minutes, and the run on commit b2f18c8 took 39
   minutes. A run that shared the machine with other simulations lost
   two macro simulations to the kernel's out-of-memory killer, so
   nothing else should run beside CI.

3.11 Controller delay to pre_n read short in the model's block run
   The first controller deck let idle fall 0.3 ns into each access. The
   synthesised pre_n gate (o221ai) takes idle as one of its inputs, so
   precharge ended through idle 0.69 ns after CLK at ss, while in the macro
   idle falls only after the wordline and precharge ends through the read
   flop 1.09 ns after CLK. The model then raised the read wordline 0.46 ns
   early and read 11% fast at ss. The deck now lets idle fall 1.5 ns into
   each access and runs a write before the read, as the critical read does,
   and the model's error fell to 2.6% at ss.

3.12 Model locked up after a reset in an access
   The controller's bench found that a reset early in an access left done
   high for good in the model, so no later access started. Each delay was a
   transport assignment with separate rise and fall delays, and a pulse
   shorter than their difference ended high. Every delay in the model is
   now an inertial continuous assignment, which also gives each delayed
   net its value at time zero.

3.13 Clock waveform lost after global routing in the flow
   The stock global-routing step writes its clock back with the period
   alone, so every later step saw a 5 ns high phase and the setup slack
   read -1.19 ns. A post-global-routing hook sources the constraints again.
   The flow also chose delay cells as port buffers, which cost 1.6 ns at the
   slow corner, and is now told to use buf_2.

3.14 Planted sense-enable fault voided the controller's bench
   Under fault_sae_phase the controller block run let done clear the read
   flop before CLK fell, so sense enable never rose, its delay could not
   be measured and ctrl_bench stopped with an error, which sign-off does
   not count as a caught fault. The run now brings the first read's done
   after CLK has fallen, as at ss with a short high phase, so sense
   enable is timed whichever phase raises it, and ctrl_bench then
   reported 2,183 failed checks under the fault.

3.15 Sign-off run of 54 minutes with the drawn slices
   The CI run on commit 4a6b1dc took 53 min 49 s on 8 cores and 342.7
   CPU-minutes over its 743 run folders, against the 37 minutes of the
   signed-off run before the slices. interlocks alone took 76
   CPU-minutes, 55 runs of about 83 s, because it holds the extracted
   row and column slices whole, 1,701 transistors, and deselect_race 16.5.
   The run on commit 3845973, which shared the machine with design runs,
   took 68 min 38 s. A maximum step of 0.5 ns in place of the 0.02 ns
   step in write_time at tt, run by hand beside the same deck with its own
   step, finished in 500 s while the other had not finished at 13 minutes
   and was stopped. It moved t_write from 0.115 to 0.129 ns, so it was not
   taken. The lighter interlock bench, with
   each ordering and only the blocks it needs, is not built.

3.16 Read energy measures voided by a second run
   With a control block to write Q for the read-back score, read_energy
   ran its transient twice under ngspice -b, which evaluates a deck's
   .meas lines in a second run after the control block ends, and the
   second run's energy measures failed. The control block now ends with
   quit. The other benches hold no .meas lines and run once.

4. Layout
---------

4.1 Instances placed twice
   The first array held 595 instances where 306 were drawn, and Magic's
   DRC reported 24,000 overlaps, because ``load`` read the array saved by
   the previous run and the script placed every cell again on top of it.
   ``make layout`` now empties build/layout before Magic starts.

4.2 Port labels fell onto space
   Labels placed in the array over wires that belong to the cells below
   it were moved to space, so no port or storage node kept its name. Each
   label now sits on a 0.1 um square of its own layer inside the wire that
   it names.

4.3 Bitcell contacts too close
   The first bitcell broke three rules of Magic's full deck. The latch's
   VSS contact was 0.155 um from the Q gate contact in local interconnect
   and now sits 0.085 um lower in its diffusion. The read wordline contact
   was 0.205 um from the p-tap row, and licon.9 holds a poly contact 0.235
   um from any p diffusion, taps too, so every layer above the tap row
   moved up 0.03 um and the cell grew to 4.07 um. The precharge cell's
   pull-up sat 0.15 um inside the end of its n-well, less than the 0.18 um
   that the array's edge needs, and moved in by 0.03 um.

4.4 Row slice failed DRC on GDS read-back
   Each row's n-well stopped at the VDD rail while its n-tap crossed it,
   and Magic's DRC of the GDS read back flagged the tap. Each row's n-well
   now runs to 4.38 um as the array's does, with larger metal 1 and tap
   contact enclosures and metal 2 overlaps at the strap ends.

4.5 Row spines coupled more than planned
   Metal 2 spines at a 0.46 um pitch coupled about 7 fF to each
   neighbour. At 0.6 um the coupling fell only to 5.5 fF, so each
   predecoded line carries 17 to 22 fF, and the predecoder was sized for
   that (note 1.18).

4.6 Implant slivers where separately written layouts meet
   The array and the column slice, each written to GDS on its own and
   merged in KLayout, gave 66 psdm.1 faults in the kit's deck along their
   joint, 0.02 um slivers where the two cells' p-implant edges nearly
   meet. Placed by Magic in one cell and written from there, as the core
   will be, the array with both slices gave none in either deck.

4.7 Corner wells too close to the column slices
   In the core with the corner placed, the corner's address row had its
   n-well 1.175 um from the column slices' VDD_COL wells across x = 0,
   against the 1.27 um spacing of wells on different nets. Every n-well
   of the corner now stops at x = -1.30.

4.8 Corner supply open after a row moved
   The corner's first LVS found VSS open on the first inverter of the
   write replica delay. Its row had been moved 0.6 um left, but the row's
   rails still started at the old edge. The rails now start with the row.
