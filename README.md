# zapsram8

zapsram8 is a 16-word by 16-bit static RAM hard macro in SKY130, drawn at
transistor level as the retention memory of a battery-powered
microcontroller. Every bit is a decoupled 8T cell with a multi-threshold
split: the latch and its write pair are nfet_01v8 and pfet_01v8, with
long-channel pull-ups, and the two-transistor read buffer is nfet_01v8_lvt.
The read bitlines are parked at VSS whenever the macro is deselected, so the
low-threshold read buffers leak nothing in standby.

Every access starts at the rising edge of CLK and ends on its own. A read
ends when a replica bitline, discharged by a replica cell that always
stores 1, trips a detector that raises DONE, and sense enable is cut at the
root of its spine. A write raises its wordline only once the far write
driver has driven its pair, and ends after a write replica delay. Whatever
the clock does next, every wordline ends low.

The core is transistor level: the bitcell array with its replica row and
column and its precharge row of 17, two 2-to-4 predecoders, sixteen row
slices with each row's final decoder gate and its read and write wordline
drivers, seventeen column slices with skewed-inverter sense stages, output
registers and differential write drivers (the replica column's slice holds
the replica sense in place of a sense stage), and core_ctrl with the control
buffers, interlocks, read done, write replica delay and address hold. The
array, both slices and the corner with core_ctrl and the predecoders are
drawn. A synthesisable SystemVerilog controller latches the request and
sets a read or write flop at the rising edge, which DONE clears. It is
synthesised onto sky130_fd_sc_hd and simulated as the kit cells'
transistors, and the stock OpenROAD flow places and routes that same
netlist.

```
        CLK  CEN  WEN  RST_N  A[3:0]
         |    |    |     |      |
      +--v----v----v-----v------v--+
      |  zapsram8_ctrl (SV)        |<-------------+------+
      +--+----+----+----+----+---+-+              |      |
       pre_n park rwl_en sae wwl_en wde addr[3:0] done   idle
         |    |    |    |    |    |    |          |      |
 +-------v----v----v----v----v----v----v-----------------------+
 |  zapsram8_core   core_ctrl (buffers, interlocks, read done)  |
 |  predecoder 2:4 x2 --> row slice x16 --> RWL[15:0] WWL[15:0] |
 |  array: 16 x 16 bitcell, replica row and column,            |
 |         precharge row of 17                                 |
 |  column slice x16 (sense, write driver), replica slice       |
 +----^------------------------------------------+-------------+
      D[15:0]                                    Q[15:0]
```

## 1. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins,
operating conditions, timing, energy, standby current, hold margin and
layout with their curves.

The last full run of `.ci/run` on a fresh clone, at commit 190a91a on
2026-12-26 with an empty HOME, took 62 min 53 s on 8 cores. It ended in
SIGNOFF OPEN on signoff/zapsram8.toml, where read_energy, in
signoff/pending, missed the specification's 6 pJ, and in SIGNOFF PASS on
signoff/array.toml, signoff/rows.toml, signoff/columns.toml and
signoff/corner.toml. Its 527 run folders that hold a command file, each
one single-threaded process, sum to 394.4 CPU-minutes, counted from each
folder's first command file to its last log write. The largest shares
are interlocks (88.2), function_full (41.7), function_corners (37.2),
model (37.0) and write_time (26.1). The controller's flow runs on two
threads for about a minute within its folder, so the sum is a little
short there. These five shares are 8 to 16% above those of the run on
commit 4a6b1dc, which took 53 min 49 s and 342.7 CPU-minutes. The run
is longer than the 37 minutes of the signed-off run before the
slices and stays in signoff/pending (design note 3.15). Every macro
bench simulates the array and the row and column slices extracted from
their layouts, capacitance only, with core_ctrl and the predecoders as
schematics. The figures below come from that run ("CI"). The commits
after it drop a quit line that did nothing from the benches other than
read_energy, and change documents and a docstring. A second run, at
commit 5a751fd, ended the same way in 65 min 32 s and 412.4 CPU-minutes,
and every figure printed in its 477 bench folders equalled the first
run's.

| Row | Limit | Run | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| function_full, and function_low_vdd at 1.35 V (bits) | at least 512 | CI | 512, 512 | | | | |
| function_corners (bits) | at least 32 | CI | 32 | 32 | 32 | 32 | 32 |
| read_access (ns) | at most 8 | CI | 2.53 | 5.24 | 2.05 | 4.40 | 3.78 |
| read_access_long_high, 8 ns high phase (ns) | at most 8 | CI | | 5.24 | | | |
| write_time (ns) | at most 4 | CI | 0.12 | 0.28 | 0.08 | 0.21 | 0.20 |
| rbl_droop (%) | at most 30 | CI | | | 3.63 | | |
| model_read_access, model against transistors (%) | at most 15 | CI | 1.46 | 2.67 | 1.79 | 2.31 | 2.02 |
| ctrl_bench, failed checks | 0 | CI | 0 | | | | |
| ctrl_reset, unknown outputs | 0 | CI | 0 | | | | |
| ctrl_route, ctrl_setup_slack, ctrl_hold_slack | 0, at least 0, at least 0 | CI | 0, 0.700 ns, 0.258 ns | | | | |
| ctrl_netlist_changes, instances the flow changed | 0 | CI | 0 | | | | |
| standby_leakage (uA, stretch 0.5) | at most 1.5 | CI | | | 0.055 | | |
| read_energy (pJ), missed and in signoff/pending | at most 6 | CI | 6.28 | | | | |
| read_energy_reads, bits the read energy bench read back | at least 96 | CI | 96 | | | | |
| replica_bitline_fall_schematic (ns) | at most 0.8 | CI | 0.25 | 0.43 | 0.20 | 0.28 | 0.42 |
| row_read_wordline, row slice (ns) | at most 0.6 | CI, signoff/rows.toml | 0.14 | 0.30 | 0.11 | | |
| column_clock_to_q, column slice (ns) | at most 0.8 | CI, signoff/columns.toml | 0.33 | 0.73 | 0.25 | | |
| corner_done_to_sae, corner (ns) | at most 0.6 | CI, signoff/corner.toml | 0.28 | 0.55 | 0.23 | | |
| replica_bitline_fall, array alone (ns) | at most 0.8 | CI, signoff/array.toml | 0.20 | 0.34 | 0.16 | | |

read_energy reads a word that discharges every bitline after its inverse
at an address that differs in every bit, once as rows 14 then 1 and once
as rows 0 then 15, each followed by another read, and takes the worse.
Each read's energy runs from its rising edge to the next one, so it
holds the step to the next address as well as the precharge. The worse
read, row 1 after row 14, splits over the blocks' own supplies as below
(CI, tt). Row 15 after row 0 took 6.11 pJ.

| Block | Read energy (pJ) |
|---|---|
| Controller | 0.60 |
| core_ctrl | 1.78 |
| Predecoders and row slices | 0.43 |
| Precharge row | 1.49 |
| Bitcell array | 0.00 |
| Column slices, with the 16 Q loads of 10 fF | 1.98 |
| Total | 6.28 |

The read misses the specification's 6 pJ and stands in signoff/pending
with three recorded attempts (design note 1.21). The same read with the
address held through its cycle took 5.63 pJ in a copy of the deck on
commit 901f686, so the step to the next address, through the
controller's and core_ctrl's address latches, the address wires and the
predecoded lines, takes about 0.65 pJ with the present predecoder. The
project's target of 4 pJ is further off and needs a new read path
(design note 1.17).

The project's mismatch rows draw fixed-seed samples, and every sample must
hold. The interlock and deselect race benches hold the extracted row and
column slices whole, the others single schematic stages, all with the
wire loads that the drawn array's extraction gives. The interlock bench
still runs 10 samples at each corner. The table gives the least margin
over all samples and where it fell (CI).

| Row | Samples | Least margin | Where |
|---|---|---|---|
| read_margin_time, read-1 SO at 90% before DONE | 30 at each corner | 0.154 ns | ff |
| read_margin_zero, read-0 SO peak, at most 0.3 of VDD | 30 at each corner | 0.006 of VDD | fs |
| read_margin_data, wrong bits | 30 at each corner | 0 | |
| write_margin, later flip before DONE | 30 at sf and fs | 1.017 ns | fs |
| interlocks_read_wordline | 10 at each corner | 0.237 ns | ff |
| interlocks_precharge_after_idle | 10 at each corner | 0.512 ns | sf |
| interlocks_write_wordline | 10 at each corner | 0.245 ns | ff |
| interlocks_bitline_release | 10 at each corner | 0.519 ns | ff |
| interlocks_park_after_idle | 10 at each corner | 0.283 ns | ff |
| interlocks_park_overlap | 10 at each corner | 0.068 ns | ff |
| interlocks_address_hold | 10 at each corner | 0.284 ns | ff |
| interlocks_deselect, PRE_N_I above 90% of VDD | 10 at each corner | 140.7 mV | sf |
| interlocks_reset, row 0 wordlines below 10% of VDD | 10 at each corner | 149.2 mV | fs |
| race_deselect and race_overlap, every corner | nominal | 141.0 mV | sf |
| race_deselect_low_supply and race_overlap_low_supply, ff at 1.5 V | nominal | 138.4 mV | ff |

read_margin_time is 0.59 ns or more at ss, against the goal of at most
0.5 ns (design note 1.14). read_margin_zero is the largest read-0 SO peak
over all samples, 0.006 of VDD, far inside its bound. park_overlap is the
least margin and stays positive in every sample.

The hold margin rows run 40 fixed-seed mismatch samples of the bitcell at
1.5 V (CI). Mean less four sigma is the specification's figure, and the
table gives it with its parts.

| Corner | Temperature | Mean (mV) | Sigma (mV) | Mean less four sigma (mV), at least 150 |
|---|---|---|---|---|
| sf | -40 C | 473.3 | 30.6 | 350.8 |
| sf | 85 C | 498.3 | 33.4 | 364.8 |
| fs | -40 C | 662.2 | 23.2 | 569.6 |
| fs | 85 C | 632.3 | 17.6 | 562.0 |

Standby leakage is the worst of six stops, each 1 us long, with the clock
stopped high and then low after a read, a write and a deselected cycle,
and of three data patterns. The worst stop was the clock stopped low
after a read with CEN low and the bitlines precharged, at 55.2 nA with
every bit at one, with the clock stopped high after a write close behind
at 53.7 nA. The parked stops drew 37.3 nA or less (CI).

`make periods`, a design run that CI does not make, runs function_period
at each corner's shortest passing period: 3.5 ns at tt, 6.5 ns at ss,
3.0 ns at ff, 7.0 ns at sf and 5.0 ns at fs, with high and low phases of
half the period. Each read back all 80 of its bits on commit 34ee1b6, as
on commit 1776ebc, where 0.5 ns less lost bits at every corner.
function_period never writes straight after a write. At these periods a
write straight after another write failed at tt, ss and sf, where the
second write stored the first write's data, so the periods hold only for
sequences in which no write follows a write. The datasheet gives the
table (section 4.2). The periods are not yet shown on the assembled
macro.

Of the planted faults, fault_idle_interlock (precharge without waiting
for IDLE), fault_read_buffer and fault_sae_phase were caught in the CI
run, fault_row_wiring by the row slice's LVS, fault_corner_wiring by the
corner's LVS and fault_array_contact by the array's DRC. CI prints
`signoff/pending`, which holds read_energy, the one row of the
specification that is not met, and the project's unmet targets.

## 2. Blocks

Each block is one xschem schematic drawn with wires, with the reasons for
its sizes written beside its devices. The table below lists the
device choices that set the figures above. The device deck of
`make devices` gave the off currents behind them, and the sense and
core_ctrl trip points come from DC sweeps of their block decks, all on
the schematic.

| Block | Devices that matter |
|---|---|
| bitcell | Pull-ups pfet_01v8 0.42/0.35, which leak 7 pA at ff where a 0.42/0.15 leaks 3.7 nA. Pull-downs and write pair nfet_01v8 0.42/0.15. Read buffer two nfet_01v8_lvt 0.42/0.15, 124 uA each at ss |
| replica cells | The bitcell with its storage tied. The active replica cell stores 1, the dummies store 0, and the replica row's write wordline is tied low |
| precharge | pfet_01v8_hvt 1.5/0.15 precharge, nfet_01v8 0.42/0.15 park |
| predecoder | Two 2-to-4 predecoders of NAND2 with inverters, sized for switching energy: NAND2s of 1 um for the 17 to 22 fF predecoded lines of the row slice and inverters of 0.84 over 0.42 um, all pull-ups pfet_01v8_hvt. The select settles in 1.21 ns at ss in the block check |
| row | NOR2 final gate with pfet_01v8_hvt 1.68 um pull-ups in series and 0.55 um pull-downs, then the wordline driver |
| wl_driver | NAND2 and inverter for each wordline. RWL driver pfet_01v8_hvt 4 um over nfet_01v8 1.5 um, WWL driver 6 um over 2.5 um |
| sense | Skewed inverter pfet_01v8_lvt 0.42/0.35 against nfet_01v8 0.8/0.5 under a pfet_01v8_hvt 0.84/0.15 header that conducts only while SAE is high, trip point 0.47 to 0.56 of VDD. Master-slave register of clocked inverters that samples at the fall of SAE, with a local SAE_B inverter of 0.84 over 0.42 um and slave inputs of 1.26 um. Q buffer 2 um over 0.42 um |
| replica sense | The sense stage's skewed inverter on the replica bitline under a pfet_01v8_hvt 0.84/0.15 header gated by the replica bitline itself, trip point 0.36 to 0.51 of VDD, then the master's clocked inverter held open and a 2 um over 0.84 um driver onto DETECT |
| write_driver | Clocked-inverter D latch closed while WDE is high, NAND2 gates and drivers pfet_01v8_hvt 3 um over nfet_01v8 1 um. A seventeenth driver with D low drives the replica column |
| core_ctrl | Break-before-make between precharge and park. RWL_EN_I waits for PRE_N_I and WWL_EN_I for the replica column's WBLB_R, each through a long-channel NAND input. Spine drivers sized for read energy: PRE_N_I 4 over 1 um, RWL_EN_I 3 over 1 um, SAE_I 4 over 3 um, PARK_I 2 over 1.5 um. Read done from DETECT and the replica wordline, with READ_DONE_N pull-downs of 1.68 um and the SAE_X pull-up of 3.36 um for the drawn SAE_I spine. Write replica delay of four 0.42/0.5 inverters. SAE_I ends on DONE. IDLE from a NOR3 of the replica wordlines and SAE_I. Address latches transparent only while IDLE is high and no access enable is |
| zapsram8_ctrl | Six sky130_fd_sc_hd__dlrtn_1 input latches, two dfrtp_1 access flops cleared by DONE, one dlrtp_1 read_tail latch cleared by CLK, one dlxtn_1 that holds WDE until IDLE, 13 gates and sae's buffer, 269 um2, written flat as transistors with junction areas |

Every peripheral PMOS that is off in standby or idle is pfet_01v8_hvt. The
sense stage's pfet_01v8_lvt pull-up sits under its hvt header, so it leaks
nothing while the read bitline is precharged. The schematics of the
predecoder, row, replica sense and column slice are drawn in xschem like
the others, and scripts/gen_core.py types out only the regular netlists:
the array, the sixteen row slices, the seventeen column slices and the
core's top level.

## 3. Layout

layout/zapsram8_array.tcl draws the array in Magic under the kit's
ordinary logic rules: the bitcell, its two replica variants, the precharge
cell, and the array with the replica column on its far side from the
wordline drivers, the replica row on its far side from the sense stages
and the precharge row of 17 above it. `make layout` writes
build/layout/array/zapsram8_array.gds, and `make views` renders the two views
below from it, with the row and column slice views further down.

The bitcell is 2.46 um wide and 4.07 um tall, 10.01 um2. Its write strip
runs across the cell with the two pull-downs between the write pair, the
pull-ups sit in an n-well shared with the row above, and the read stack
lies under the Q side, on an extension of the Q gate. Rows mirror about
their rails, so neighbouring rows share the p-tap row, the VSS rail, the
n-well and its tap row, and every cell holds a share of both tap rows.
Wordlines run in metal 1 and bitlines in metal 2. The replica cells are
the bitcell with two pieces of local interconnect that tie its storage
nodes. The precharge pull-up has an n-well of its own, because its body
is VDD_PRE. VDD and VSS reach the rails through two metal 2 straps on the
far side. The array with its straps covers 43.82 um by 73.07 um, 3,202
um2 by the area figure of the array's sign-off in the run above, which is
12.5 um2 for each of the 256 data bits.

![Array](doc/array_layout.png)

![Bitcell](doc/bitcell_layout.png)

layout/zapsram8_rows.tcl draws the row slice on the array's 4.07 um row
pitch, mirrored in pairs like the array, abutting its left edge. Each row
slice is 8.43 um wide and holds the row's NOR2 final gate, the two
wordline NAND2s and the read and write wordline drivers, drawn as fingers
of 2 um. The predecoded lines, RWL_EN and WWL_EN run up the slice in
metal 2, and two tracks on its outer edge are left for PRE_N_I and
PARK_I. layout/zapsram8_columns.tcl draws the column slice on the 2.46 um
column pitch, abutting the array's bottom edge: the write driver next to
the array, then the sense stage, 30.79 um in all, with D and Q at the
slice's own bottom edge under their column and SAE, WDE and DETECT across
all seventeen slices in metal 3. The replica column's slice holds the
replica sense in the sense stage's place. The sixteen row slices cover
8.43 um by 65.63 um and the seventeen column slices 43.82 um by 30.79 um.

![Row slice](doc/row_layout.png)

![Column slice](doc/column_layout.png)

layout/zapsram8_corner.tcl draws the corner at the crossing of the row
and column spines, below the row slices and left of the column slices:
the two predecoders on VDD_ROW in one row and core_ctrl on VDD_CTRL in
four, 21.30 um by 42.11 um. The predecoded lines, RWL_EN_I and WWL_EN_I
meet the row slices' spines at its top edge, where PRE_N_I, PARK_I and
RWL_R leave on the outer tracks for the precharge and replica rows.
SAE_I, WDE_I and DETECT meet the column slices' metal 3 at its right
edge, and the controller's nets arrive at its bottom edge.
signoff/corner.toml signs it off with the drawn column slices as its
load. Its row runs from DETECT at 50% to SAE_I falling at 50% at the
corner's edge, at most 0.6 ns at ss, and took 0.55 ns there in the CI
run. A planted fault takes the DONE
gate's input from the wrong track, and LVS catches it. The corner placed
with the array and both slices was clean in the kit's KLayout deck and in
Magic's full rules. That check ran before the predecoder's devices were
narrowed, which moved no rail, well or tap, and has not been run since. The core's benches still simulate core_ctrl and the
predecoders as schematics: with the extracted corner in their place,
read_energy, then a step of A0 alone, gave 6.21 pJ at tt against its
limit of 6 pJ (design note 1.20).

The stock OpenROAD flow places and routes the controller's synthesised
netlist as it is, on a die of 14.26 um by 40.80 um with 55% of its core
in cells. It adds no port buffer, clock tree, repair cell, antenna diode
or decap, and ctrl_flow counts the instances in which its final netlist
differs from the synthesised one: none in the CI run (design note 2.9).

![Corner](doc/corner_layout.png)

signoff/rows.toml and signoff/columns.toml sign off each slice block with
the drawn array as its load: DRC, LVS, and one row each on the extracted
slice and array at tt, ss and ff. The row slice's row runs from RWL_EN at
50% to RWL15 at 50%, at most 0.6 ns at ss, and the column slice's from
SAE falling at 50% to Q at 90% of VDD on the slice's extracted Q wire and
10 fF, at most 0.8 ns at ss. A planted fault in the row slice's script
lands one row's predecoded input on the wrong line, and LVS catches it.
The kit's KLayout deck and Magic's full rules found no fault in the array
with both slices placed by Magic as the core places them (design note
4.6).

signoff/array.toml signs off the array alone at tt, ss and ff: DRC in the
kit's KLayout deck and in Magic's full rules, LVS against
spice/zapsram8_array.spice, and the replica bitline's fall from the
replica read wordline on the extracted netlist, which the read budget
holds to 0.8 ns at ss. signoff/zapsram8.toml gives the array its layout,
so every macro bench simulates the extracted array, capacitance only.

## 4. Commands

The main job writes a checkerboard and its inverse through all 256 bits at
the typical corner and reads both back, printing bits_correct:

    make function

The tests build every netlist from source, run the unit tests of the
measurement scripts and run `signoff run` whole on every configuration in
signoff/:

    make test

`make devices` prints each device's off current at ff and on current at ss,
and one bitcell's standby current with either value stored. `make blocks`
runs the block checks in benches/blocks. `make crossings` runs the short
benches of every block, and read access and droop on the extracted array,
once at the crossings of the ranges, and doc/crossings.rst records the
results. `make periods` runs function_period at each corner's minimum
period. `make curves` runs the model at every corner and supply, the
standby bench against temperature, the hold bench and the critical read,
and draws the datasheet's curves into doc/.

## 5. Tools

The project needs `signoff`, the project's sign-off command, on PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. The other tools
are xschem, ngspice with d_cosim and Icarus Verilog, Yosys with read_slang,
Magic, Netgen and KLayout, OpenROAD with the OpenROAD flow scripts under
FLOW_HOME, and the sky130A kit under PDK_ROOT. Python 3 with NumPy and
pytest runs the scripts and their tests. `.ci/run` installs the Python
packages and fails if a tool is missing. `make curves`, which CI does not
run, also needs matplotlib.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Block schematics, netlisted into build/spice by `make netlists` |
| spice/ | The array, slice and core netlists typed out by scripts/gen_core.py, and the macro wrapper |
| layout/ | The Magic scripts that draw the array, the row and column slices and the corner, their shared drawing procedures, and the script that renders their views |
| rtl/, syn/ | The controller, its co-simulation wrapper, the real-number macro model, the controller's synthesis, and its OpenROAD flow script with the flow's hooks in syn/ctrl_flow |
| benches/ | The sign-off benches and their measurement scripts |
| benches/array/, benches/rows/, benches/columns/, benches/corner/ | The benches of the array's, the slices' and the corner's own configurations |
| benches/model/, benches/ctrl/ | The model's block decks and critical reads, and the controller's bench and reset test |
| benches/curves/ | The configuration of the datasheet's model sweep, read by `make curves` alone |
| benches/blocks/, benches/design/ | Block checks and design runs, run by hand |
| benches/crossings/ | The configuration of the crossing corners, read by `make crossings` alone |
| scripts/ | Generators of the typed-out netlists and of the bench stimulus, and the model's parameter extraction |
| signoff/ | The sign-off configurations of the macro, the array, the two slices and the corner, the locked limits and the pending list |
| doc/ | The design review, the design notes, the crossing runs and the layout views |
| tests/ | Unit tests of the scripts, with inputs written here in tests/cases, kit excerpts in tests/fixtures and the planted faults in tests/faults |
