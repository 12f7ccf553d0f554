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
column and its precharge row of 17, a static 4-to-16 decoder with read and
write wordline drivers, skewed-inverter sense stages with output registers,
differential write drivers, and core_ctrl with the control buffers,
interlocks, replica detector, write replica delay and address hold. A
synthesisable SystemVerilog controller latches the request and sets a read
or write flop at the rising edge, which DONE clears. It is synthesised onto
sky130_fd_sc_hd and simulated as the kit cells' transistors.

```
        CLK  CEN  WEN  RST_N  A[3:0]
         |    |    |     |      |
      +--v----v----v-----v------v--+
      |  zapsram8_ctrl (SV)        |<-------------+------+
      +--+----+----+----+----+---+-+              |      |
       pre_n park rwl_en sae wwl_en wde addr[3:0] done   idle
         |    |    |    |    |    |    |          |      |
 +-------v----v----v----v----v----v----v-----------------------+
 |  zapsram8_core   core_ctrl (buffers, interlocks, replica det) |
 |  decoder 4:16 --> wl_driver x16 --> RWL[15:0] WWL[15:0]      |
 |  array: 16 x 16 bitcell, replica row and column,            |
 |         precharge row of 17                                 |
 |  write_driver x17          sense x16 (skewed inv, latch)     |
 +----^------------------------------------------+-------------+
      D[15:0]                                    Q[15:0]
```

## 1. Results

The figures below come from the `signoff run signoff/zapsram8.toml` that
`make test` ran on a fresh clone of main on 2026-12-24, which ended in
SIGNOFF OPEN with every measured row met. Every figure is from the
schematics with estimated wire loads. None comes from an extracted layout
yet, because the array is not drawn, so the rows that the specification
sets on the extracted array are still open in `signoff/pending`.

| Row | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| function_full (bits) | at least 512 | 512 | | | | |
| function_low_vdd, 1.35 V (bits, stretch) | at least 512 | 512 | | | | |
| function_corners (bits, RTL controller in Icarus) | at least 32 | 32 | 32 | 32 | 32 | 32 |
| read_access (ns) | at most 8 | 4.64 | 5.21 | 4.53 | 5.10 | 4.86 |
| write_time (ns) | at most 4 | 0.21 | 0.36 | 0.12 | 0.20 | 0.28 |
| rbl_droop (%) | at most 30 | | | 1.45 | | |
| standby_leakage (uA, stretch 0.5) | at most 1.5 | | | 0.026 | | |
| read_energy (pJ) | at most 6 | 3.75 | | | | |

The hold margin rows run 40 fixed-seed mismatch samples of the bitcell at
1.5 V. Mean less four sigma is the specification's figure, and the table
gives it with its parts.

| Corner | Temperature | Mean (mV) | Sigma (mV) | Mean less four sigma (mV), at least 150 |
|---|---|---|---|---|
| sf | -40 C | 473.3 | 30.6 | 350.8 |
| sf | 85 C | 498.3 | 33.4 | 364.8 |
| fs | -40 C | 662.2 | 23.2 | 569.6 |
| fs | 85 C | 632.3 | 17.6 | 562.0 |

The model row and the controller's bench, reset test and flow rows are not
built yet and stand in `signoff/pending` with the other open parts. CI
prints that list.

Standby leakage splits over the blocks as below, from the same run, with
all zeros stored and the clock stopped low. The three data patterns differ
by less than 0.01%.

| Block | Standby current at ff, 1.98 V, 85 C (nA) |
|---|---|
| Bitcell array | 9.7 |
| Precharge row | 0.5 |
| Decoder and wordline drivers | 3.3 |
| Sense stages and write drivers | 8.6 |
| core_ctrl | 1.3 |
| Controller | 2.1 |

A clock stopped with CEN low is an idle state, not standby. The design run
`signoff sim signoff/zapsram8.toml idle_current --corner ff` gave 5.95 uA
there with a checkerboard stored, of which 5.92 uA is the sense stages'
low-threshold pull-ups, which are off while the read bitlines are
precharged. The rbl_droop run saw 29 mV of droop in the 4.4 ns from the
rising edge to the sense instant at ff. Taken as a constant rate of
6.5 mV/ns, which treats the whole drop as leakage, it allows a clock high
phase of up to 92 ns within the 30% limit.

## 2. Blocks

Each block is one xschem schematic drawn with wires, with the reasons for
its sizes written beside its devices. Only the array and the core's top
level are typed out, by scripts/gen_core.py. The table below lists the
device choices that set the figures above. The device deck of
`make devices` gave the off currents behind them.

| Block | Devices that matter |
|---|---|
| bitcell | Pull-ups pfet_01v8 0.42/0.35, which leak 7 pA at ff where a 0.42/0.15 leaks 3.7 nA. Pull-downs and write pair nfet_01v8 0.42/0.15. Read buffer two nfet_01v8_lvt 0.42/0.15, 124 uA each at ss |
| replica cells | The bitcell with its storage tied. The active replica cell stores 1, the dummies store 0, and the replica row's write wordline is tied low |
| precharge | pfet_01v8_hvt 1.5/0.15 precharge, nfet_01v8 0.42/0.15 park |
| decoder | Two 2-to-4 predecoders of NAND2 and 16 NOR2 final gates, all pull-ups pfet_01v8_hvt |
| wl_driver | NAND2 and inverter for each wordline. RWL driver pfet_01v8_hvt 4 um over nfet_01v8 1.5 um, WWL driver 6 um over 2.5 um |
| sense | Skewed inverter pfet_01v8_lvt 0.42/0.35 against nfet_01v8 0.8/0.5 under a pfet_01v8_hvt 2/0.15 header that conducts only while SAE is high, trip point 0.47 to 0.57 of VDD. An nfet_01v8 0.42/0.5 holds SO low while SAE is low. Master-slave register of clocked inverters that samples at the fall of SAE, Q buffer 2 um over 1 um |
| write_driver | Clocked-inverter D latch closed while WDE is high, NAND2 gates and drivers pfet_01v8_hvt 3 um over nfet_01v8 1 um. A seventeenth driver with D low drives the replica column |
| core_ctrl | Break-before-make between precharge and park. RWL_EN_I waits for PRE_N_I and WWL_EN_I for the replica column's WBLB_R, each through a long-channel NAND input. Replica detector pfet_01v8_hvt 0.42/0.15 against nfet_01v8 2/0.15, trip point 0.34 to 0.46 of VDD, and two long-channel inverters. Write replica delay of four 0.42/0.5 inverters. SAE_I ends on DONE. IDLE from a NOR3 of the replica wordlines and SAE_I. Address latches transparent only while IDLE is high and no access enable is |
| zapsram8_ctrl | Six sky130_fd_sc_hd__dlrtn_1 input latches, two dfrtp_1 access flops cleared by DONE, one dlxtn_1 that holds WDE until IDLE, 13 gates and a buffer, 248 um2, written flat as transistors with junction areas |

Every peripheral PMOS that is off in standby or idle is pfet_01v8_hvt. The
sense stage's pfet_01v8_lvt pull-up sits under its hvt header, so it leaks
nothing while the read bitline is precharged.

## 3. Commands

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
benches of every block once at the crossings of the ranges, and
doc/crossings.rst records the results.

## 4. Tools

The project needs `signoff`, the project's sign-off command, on PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. The other tools
are xschem, ngspice with d_cosim and Icarus Verilog, Yosys with read_slang,
and the sky130A kit under PDK_ROOT. Python 3 with NumPy and pytest runs the
scripts and their tests. `.ci/run` installs the Python packages and fails if
a tool is missing.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Block schematics, netlisted into build/spice by `make netlists` |
| spice/ | The array and core netlists typed out by scripts/gen_core.py, and the macro wrapper |
| rtl/, syn/ | The controller, its co-simulation wrapper and its synthesis |
| benches/ | The sign-off benches and their measurement scripts |
| benches/blocks/, benches/design/ | Block checks and design runs, run by hand |
| benches/crossings/ | The configuration of the crossing corners, read by `make crossings` alone |
| scripts/ | Generators of the typed-out netlists and of the bench stimulus |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review, the design notes and the crossing runs |
| tests/ | Unit tests of the scripts, with inputs written here in tests/cases, kit excerpts in tests/fixtures and the planted faults in tests/faults |
