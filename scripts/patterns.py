#!/usr/bin/env python3
# ------------------------------------------------------------------
# patterns.py: stimulus and expected reads for the macro benches
# ------------------------------------------------------------------
"""Types out each bench's input waveforms and the reads it must see.

For a bench NAME it writes NAME.spice (PWL sources on nodes in_clk,
in_cen, in_wen, in_rst_n, in_a0..3 and in_d0..15, and the cells' initial
states) and NAME.json (the cycles driven and the words to check).
"""

import argparse
import dataclasses
import json
import sys
from pathlib import Path

ROWS, COLUMNS = 16, 16
PERIOD_NS  = 10.0
HIGH_NS    = 4.0
HOLD_NS    = 2.0
EDGE_NS    = 0.1
FIRST_NS   = 20.0
RESET_NS   = 6.0
SAMPLE_NS  = 9.5
CHECKER    = 0x5555
ONES       = 0xFFFF


@dataclasses.dataclass
class Cycle:
    kind: str                 # read, write, idle (deselected) or stop
    address: int = 0
    word: int = 0
    check: str = "count"      # count, or the name of a gate
    expect: int = None        # the word a read must give, or Q through a stop
    reset: tuple = None       # RST_N low from and to, ns after the edge
    cen_setup_ns: float = None
    stop_ns: float = 0.0      # a stop holds the clock low this long
    label: str = None         # names the cycle's rising edge for a bench


@dataclasses.dataclass
class Pattern:
    name: str
    cycles: list
    state: dict = dataclasses.field(default_factory=dict)   # row: word held at the start
    array: str = "xmacro.xcore.xarray"


# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------
def checkerboard(row, inverse=False):
    word = CHECKER if row % 2 == 0 else CHECKER ^ ONES
    return word ^ ONES if inverse else word


def function_full():
    """Checkerboard into every row, then each row read and inverted in
    ascending order, then every row read again: a row that aliases
    another reads the other's inverse."""
    cycles = [Cycle("idle")]
    cycles += [Cycle("write", row, checkerboard(row)) for row in range(ROWS)]
    for row in range(ROWS):
        cycles.append(Cycle("read", row, expect=checkerboard(row)))
        cycles.append(Cycle("write", row, checkerboard(row, True)))
    cycles += [Cycle("read", row, expect=checkerboard(row, True)) for row in range(ROWS)]
    cycles.append(Cycle("idle"))
    cycles.append(Cycle("stop", check="q_after_stop", expect=checkerboard(ROWS - 1, True), stop_ns=100.0))
    return Pattern("function_full", cycles)


def function_corners():
    """Row 15 only, under fifteen rows of ones, with a reset in a write,
    a stopped clock, and a read straight after waking."""
    top = ROWS - 1
    cycles = [
        Cycle("idle"),
        Cycle("write", top, 0x0F0F, reset=(1.0, 7.0)),
        Cycle("read", 0, check="word0_after_reset", expect=ONES),
        Cycle("write", top, CHECKER),
        Cycle("read", top, expect=CHECKER),
        Cycle("write", top, CHECKER ^ ONES),
        Cycle("read", top, expect=CHECKER ^ ONES),
        Cycle("idle"),
        Cycle("stop", check="q_after_stop", expect=CHECKER ^ ONES, stop_ns=100.0),
        Cycle("read", top, check="wake_read", expect=CHECKER ^ ONES, cen_setup_ns=2.5),
        Cycle("read", 0, check="wake_read_row0", expect=ONES),
        Cycle("idle"),
    ]
    state = {row: ONES for row in range(top)}
    return Pattern("function_corners", cycles, state=state, array="xcore.xarray")


def read_access():
    """Column 15 of row 15 read as 1 after 0, 1 after 1 and 0 after 1,
    with every other row holding ones so that its read buffer is on."""
    top = ROWS - 1
    cycles = [
        Cycle("idle"),
        Cycle("write", top, 0x0000),
        Cycle("read", top, expect=0x0000),
        Cycle("write", top, ONES),
        Cycle("read", top, expect=ONES, label="read_1_after_0"),
        Cycle("read", top, expect=ONES, label="read_1_after_1"),
        Cycle("write", top, 0x0000),
        Cycle("read", top, expect=0x0000, label="read_0_after_1"),
        Cycle("idle"),
    ]
    return Pattern("read_access", cycles, state={row: ONES for row in range(top)})


def write_time():
    """Row 15 written with zeros and then ones over a row of ones."""
    top = ROWS - 1
    cycles = [
        Cycle("idle"),
        Cycle("write", top, 0x0000, label="write_0"),
        Cycle("write", top, ONES, label="write_1"),
        Cycle("idle"),
    ]
    return Pattern("write_time", cycles, state={row: ONES for row in range(ROWS)})


def rbl_droop():
    """Row 15 holds zeros, so its read leaves RBL high, while the fifteen
    other rows hold ones and leak through their read buffers."""
    top = ROWS - 1
    cycles = [Cycle("idle"), Cycle("read", top, expect=0x0000, label="read"), Cycle("idle")]
    return Pattern("rbl_droop", cycles, state={row: ONES for row in range(top)})


def read_energy():
    """A word that discharges every read bitline, read after its inverse."""
    cycles = [Cycle("idle"), Cycle("read", 1, expect=0x0000), Cycle("read", 0, expect=ONES, label="read"),
              Cycle("idle")]
    return Pattern("read_energy", cycles, state={0: ONES})


PATTERNS = {name: globals()[name] for name in
            ("function_full", "function_corners", "read_access", "write_time", "rbl_droop", "read_energy")}


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------
class Wave:
    """A PWL source that starts at a level and moves with real edges."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time_ns, level):
        if level != self.points[-1][1]:
            self.points.append((time_ns, self.points[-1][1]))
            self.points.append((time_ns + EDGE_NS, level))

    def spice(self, node):
        pairs = " ".join(f"{time:g}n {'{vdd}' if level else '0'}" for time, level in self.points)
        return f"vin_{node} in_{node} 0 pwl({pairs})"


def build(pattern):
    """Waveforms and checks. Inputs move HOLD_NS after each rising edge,
    CEN alone may move earlier where a cycle asks for its setup."""
    clock, reset = Wave(0), Wave(0)
    chip, write = Wave(1), Wave(1)
    address = [Wave(0) for _ in range(4)]
    data = [Wave(0) for _ in range(COLUMNS)]
    reset.set(RESET_NS, 1)
    checks, edges, labels = [], [], {}
    launch, edge = 0.0, FIRST_NS

    for cycle in pattern.cycles:
        if cycle.kind == "stop":
            edge += cycle.stop_ns
            checks.append({"time_ns": edge - 1.0, "word": cycle.expect, "check": cycle.check, "address": None})
            launch = max(launch, edge - PERIOD_NS + HOLD_NS)
            continue
        chip.set(edge - cycle.cen_setup_ns if cycle.cen_setup_ns is not None else launch, int(cycle.kind == "idle"))
        write.set(launch, int(cycle.kind != "write"))
        for bit, wave in enumerate(address):
            wave.set(launch, (cycle.address >> bit) & 1)
        if cycle.kind == "write":
            for bit, wave in enumerate(data):
                wave.set(launch, (cycle.word >> bit) & 1)
        clock.set(edge, 1)
        clock.set(edge + HIGH_NS, 0)
        if cycle.reset:
            reset.set(edge + cycle.reset[0], 0)
            reset.set(edge + cycle.reset[1], 1)
        if cycle.label:
            labels[cycle.label] = edge
        if cycle.kind == "read":
            checks.append({"time_ns": edge + SAMPLE_NS, "word": cycle.expect, "check": cycle.check,
                           "address": cycle.address})
        edges.append(edge)
        launch = edge + HOLD_NS
        edge += PERIOD_NS

    end_ns = edge
    return clock, chip, write, reset, address, data, checks, edges, labels, end_ns


def state_lines(state, array):
    """Initial conditions for every cell, so that no latch starts metastable."""
    lines = []
    for row in range(ROWS):
        word = state.get(row, 0)
        for column in range(COLUMNS):
            bit = (word >> column) & 1
            lines.append(f".ic v({array}.q{row}_{column})={'{vdd}' if bit else '0'} "
                         f"v({array}.qb{row}_{column})={'0' if bit else '{vdd}'}")
    return lines


def write(pattern, folder):
    clock, chip, write_enable, reset, address, data, checks, times, labels, end_ns = build(pattern)
    rule = "* " + "-" * 66
    lines = [rule, f"* {pattern.name}.spice: stimulus for the {pattern.name} bench", rule,
             "* Written by scripts/patterns.py; edit the script, not this file.", "",
             f".param t_end = {end_ns:g}n"] + [f".param t_{label} = {edge:g}n" for label, edge in labels.items()] + ["",
             "* inputs", clock.spice("clk"), chip.spice("cen"), write_enable.spice("wen"), reset.spice("rst_n")]
    lines += [wave.spice(f"a{bit}") for bit, wave in enumerate(address)]
    lines += [wave.spice(f"d{bit}") for bit, wave in enumerate(data)]
    lines += ["", "* initial cell states"] + state_lines(pattern.state, pattern.array)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{pattern.name}.spice").write_text("\n".join(lines) + "\n")
    summary = {"bench": pattern.name, "rising_edges": len(times), "end_ns": end_ns, "labels": labels, "checks": checks}
    (folder / f"{pattern.name}.json").write_text(json.dumps(summary, indent=1) + "\n")


# ------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------
# The bench reruns one macro for each data pattern, chosen by the
# parameter pattern, because every transistor of the kit's models takes
# about 0.8 MB and four macros at once outgrow a worker's memory.
STANDBY_PATTERNS = {0: ("zero", {}), 1: ("one", {row: ONES for row in range(ROWS)}),
                    2: ("checker", {row: checkerboard(row) for row in range(ROWS)})}
BLOCKS = ["ctrl", "cell", "pre", "row", "col", "core_ctrl"]
STOP_NS = 1000.0
WINDOW_NS = 100.0


def standby_state_lines(array):
    """Initial conditions that follow the parameter pattern."""
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            bits = {number: (state.get(row, 0) >> column) & 1 for number, (_, state) in STANDBY_PATTERNS.items()}
            ones = [number for number, bit in bits.items() if bit]
            test = " || ".join(f"pattern == {number}" for number in ones) or "0"
            lines.append(f".ic v({array}.q{row}_{column})={{vdd * ({test} ? 1 : 0)}} "
                         f"v({array}.qb{row}_{column})={{vdd * ({test} ? 0 : 1)}}")
    return lines


def standby(folder, name="standby_leakage", cen_low=False):
    """One macro held deselected, or idle with CEN low, each block on a
    supply source of its own. The clock stays low for the first
    microsecond and high for the next."""
    rule = "* " + "-" * 66
    lines = [rule, f"* {name}.spice: macro held for the {name} bench", rule,
             "* Written by scripts/patterns.py; edit the script, not this file.", "",
             f".param t_end = {2 * STOP_NS:g}n", "", "* inputs"]
    clock, reset, low, chip = Wave(0), Wave(0), Wave(0), Wave(0 if cen_low else 1)
    clock.set(STOP_NS, 1)
    reset.set(RESET_NS, 1)
    lines += [clock.spice("clk"), reset.spice("rst_n"), chip.spice("cen"), Wave(1).spice("wen"), low.spice("zero")]

    control = ["idle", "pre_n", "park", "rwl_en", "sae", "wwl_en", "wde"]
    address = [f"addr{bit}" for bit in range(4)]
    lines += ["", "* supplies, one for each block"]
    lines += [f"{'v' + block:<12} {'vdd_' + block:<14} 0 {{vdd}}" for block in BLOCKS]
    lines += ["", "* macro"]
    lines.append("xctrl clk cen wen rst_n zero zero zero zero " + " ".join(control + address) + " vdd_ctrl 0 zapsram8_ctrl")
    core = control[1:] + address + ["zero"] * COLUMNS + [f"q{bit}" for bit in range(COLUMNS)]
    core += [control[0]] + [f"vdd_{block}" for block in BLOCKS[1:]] + ["0"]
    lines.append("xcore " + " ".join(core) + " zapsram8_core")
    lines += [f"cload_q{bit:<3} q{bit:<3} 0 10f" for bit in range(COLUMNS)]
    lines += ["", "* initial cell states"] + standby_state_lines("xcore.xarray")

    lines += ["", "* measures"]
    for stop, end in (("low", STOP_NS), ("high", 2 * STOP_NS)):
        for block in BLOCKS:
            lines.append(f".meas tran i_{block}_{stop}_na avg par('-i(v{block}) * 1e9') "
                         f"from={end - WINDOW_NS:g}n to={end:g}n")
        total = " + ".join(f"i_{block}_{stop}_na" for block in BLOCKS)
        lines.append(f".meas tran i_{stop}_ua param='({total}) * 1e-3'")
    # Two cells of row 0 show which pattern the run held, and that it held.
    for column in (0, 1):
        lines.append(f".meas tran q0_{column}_held find v(xcore.xarray.q0_{column}) at={2 * STOP_NS - 10:g}n")
    figure = "i_idle_ua" if cen_low else "i_leak_ua"
    lines.append(f".meas tran {figure} param='max(i_low_ua, i_high_ua)'")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("names", nargs="*", default=sorted(PATTERNS) + ["standby_leakage", "idle_current"])
    arguments = parser.parse_args(argv)
    for name in arguments.names:
        if name == "standby_leakage":
            standby(arguments.folder)
        elif name == "idle_current":
            standby(arguments.folder, name, cen_low=True)
        else:
            write(PATTERNS[name](), arguments.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
