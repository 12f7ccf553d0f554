# zapsram8

zapsram8 is a 16-word by 16-bit static RAM hard macro in SKY130, drawn at
transistor level as the retention memory of a battery-powered
microcontroller. Every bit is a decoupled 8T cell with a multi-threshold
split: the latch and its write pair are nfet_01v8 and pfet_01v8, with
long-channel pull-ups, and the two-transistor read buffer is nfet_01v8_lvt.
The read bitlines are parked at VSS whenever the macro is deselected, so the
low-threshold read buffers leak nothing in standby.

The core is transistor level: the bitcell array with its precharge row, a
static 4-to-16 decoder with read and write wordline drivers, skewed-inverter
sense stages with output registers, differential write drivers and the core's
control buffers and interlocks. A synthesisable SystemVerilog controller
latches the request and derives precharge, park, the wordline enables and
sense enable from the clock. It is synthesised onto sky130_fd_sc_hd and
simulated as kit-cell transistors.

```
        CLK  CEN  WEN  RST_N  A[3:0]
         |    |    |     |      |
      +--v----v----v-----v------v--+
      |  zapsram8_ctrl (SV)        |<------------------+
      +--+----+----+----+----+---+-+                   |
       pre_n park rwl_en sae wwl_en wde addr[3:0]     idle
         |    |    |    |    |    |    |               |
 +-------v----v----v----v----v----v----v---------------------+
 |  zapsram8_core        core_ctrl (buffers, interlocks)     |
 |  decoder 4:16 --> wl_driver x16 --> RWL[15:0] WWL[15:0]   |
 |  array: 16 x 16 bitcell + precharge row                   |
 |  write_driver x16          sense x16 (skewed inv, latch)  |
 +----^---------------------------------------+--------------+
      D[15:0]                                 Q[15:0]
```

## 1. Results

The figures below come from `signoff sim signoff/zapsram8.toml BENCH --corner
CORNER` runs of this revision, one bench at one corner, on the schematics
with estimated wire loads. None comes from an extracted layout yet, because
the array is not drawn. CI's `signoff run` repeats every row at every corner
the limits name.

| Row | Limit | Figure | Corner | Source |
|---|---|---|---|---|
| function_full | 512 bits | 512 bits | tt | schematic |
| function_low_vdd (stretch) | 512 bits | 512 bits | tt, 1.35 V | schematic |
| function_corners | 32 bits | 32 bits | tt, ss, fs | schematic, RTL controller in Icarus |
| read_access | 8 ns | 4.64 ns, 5.21 ns | tt, ss | schematic |
| write_time | 4 ns | 0.21 ns, 0.20 ns | tt, sf | schematic |
| hold margin, mean less four sigma | 150 mV | 351 mV, 365 mV | sf at -40 C, sf at 85 C | schematic, 40 samples |
| rbl_droop | 30% | 1.45% | ff | schematic |
| standby_leakage | 1.5 uA (stretch 0.5 uA) | 0.026 uA | ff | schematic |
| read_energy | 6 pJ | 3.75 pJ | tt | schematic |
| model_read_access | 15% | not built | | |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl_setup_slack, ctrl_hold_slack | | not built | | |

Every row that is not met or not built yet stands in `signoff/pending`
with its reason, and CI prints that list.

## 2. Commands

The main job writes a checkerboard and its inverse through all 256 bits at
the typical corner and reads both back, printing bits_correct:

    make function

The tests build every netlist from source, run the unit tests of the
measurement scripts and run `signoff run` whole on every configuration in
signoff/:

    make test

`make devices` prints each device's off current at ff and on current at ss,
and one bitcell's standby current with either value stored.

## 3. Tools

The project needs `signoff`, the project's sign-off command, on PATH. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. The other tools
are xschem, ngspice with d_cosim and Icarus Verilog, Yosys with read_slang,
and the sky130A kit under PDK_ROOT. Python 3 with NumPy and pytest runs the
scripts and their tests. `.ci/run` installs the Python packages and fails if
a tool is missing.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Block schematics, netlisted into build/spice by `make netlists` |
| spice/ | The array and core netlists typed out by scripts/gen_core.py, and the macro wrapper |
| rtl/, syn/ | The controller, its co-simulation wrapper and its synthesis |
| benches/ | The sign-off benches and their measurement scripts |
| benches/blocks/, benches/design/ | Block checks and design runs, run by hand |
| scripts/ | Generators of typed-out netlists, schematics and bench stimulus |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | The design review and the design notes |
| tests/ | Unit tests of the scripts, with their inputs in tests/cases |
