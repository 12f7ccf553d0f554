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
import functools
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
SETTLE_NS  = 0.5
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
    high_ns: float = None     # a high phase of its own
    hold_ns: float = None     # the next inputs move this long after its edge


@dataclasses.dataclass
class Pattern:
    name: str
    cycles: list
    state: dict = dataclasses.field(default_factory=dict)   # row: word held at the start
    array: str = "xmacro.xcore.xarray"
    period_ns: float = PERIOD_NS
    high_ns: float = HIGH_NS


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


def read_access(name="read_access", high_ns=HIGH_NS, period_ns=PERIOD_NS):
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
    return Pattern(name, cycles, state={row: ONES for row in range(top)}, period_ns=period_ns, high_ns=high_ns)


def read_access_long():
    """The critical reads with an 8 ns high phase, which a self-timed
    read must not notice."""
    return read_access("read_access_long", high_ns=8.0, period_ns=12.0)


def write_time():
    """Row 15 written with zeros, then ones, then the same ones again
    over rows of ones."""
    top = ROWS - 1
    cycles = [
        Cycle("idle"),
        Cycle("write", top, 0x0000, label="write_0"),
        Cycle("write", top, ONES, label="write_1"),
        Cycle("write", top, ONES, label="write_same"),
        Cycle("idle", label="write_same_end"),
    ]
    return Pattern("write_time", cycles, state={row: ONES for row in range(ROWS)})


def rbl_droop():
    """Row 15 holds zeros, so its read leaves RBL high, while the fifteen
    other rows hold ones and leak through their read buffers."""
    top = ROWS - 1
    cycles = [Cycle("idle"), Cycle("read", top, expect=0x0000, label="read"), Cycle("idle")]
    return Pattern("rbl_droop", cycles, state={row: ONES for row in range(top)})


def read_energy():
    """A word that discharges every read bitline, read after its inverse
    and followed by another read, so that its precharge is a read's. The
    inverse sits at an address that differs in every bit, so that both
    predecoders and every address latch switch in the measured cycle, with
    three address bits rising after the read of row 1 and all four falling
    after the read of row 15."""
    cycles = [Cycle("idle"),
              Cycle("read", 14, expect=0x0000), Cycle("read", 1, expect=ONES, label="read_14_1"),
              Cycle("read", 14, expect=0x0000),
              Cycle("read", 0, expect=0x0000), Cycle("read", 15, expect=ONES, label="read_0_15"),
              Cycle("read", 0, expect=0x0000), Cycle("idle")]
    return Pattern("read_energy", cycles, state={1: ONES, 15: ONES}, array="xcore.xarray")


def interlocks():
    """Row 15 written and read, a read whose short high phase makes it run
    past the falling edge into a deselected cycle with a new address, and
    a reset in a write. The short read holds its inputs for 0.5 ns, so
    that the deselect reaches the CEN pin before the clock falls at every
    corner, as a 4 ns high phase and a 2 ns hold do at ss."""
    top = ROWS - 1
    cycles = [
        Cycle("idle"),
        Cycle("write", top, CHECKER, label="write"),
        Cycle("read", top, expect=CHECKER, label="read"),
        Cycle("read", top, expect=CHECKER, label="read_past_fall", high_ns=1.0, hold_ns=0.5),
        Cycle("idle", label="deselect"),
        Cycle("write", top, CHECKER ^ ONES, reset=(1.0, 7.0), label="reset_write"),
        Cycle("idle", label="last"),
    ]
    return Pattern("interlocks", cycles, array=None)


# ------------------------------------------------------------------
# Minimum period
# ------------------------------------------------------------------
# The shortest period, in steps of 0.5 ns, at which function_period read
# back every bit in make periods, with the high phase half of it.
PERIODS_NS = {"tt": 3.5, "ss": 6.5, "ff": 3.0, "sf": 7.0, "fs": 5.0}


def function_period(corner):
    """Writes and reads of rows 15 and 0 back to back, a read after a
    deselected cycle, at the corner's period with half of it high, under
    fourteen rows of ones."""
    top = ROWS - 1
    cycles = [
        Cycle("idle"),
        Cycle("write", top, CHECKER),
        Cycle("read", top, expect=CHECKER),
        Cycle("write", 0, CHECKER ^ ONES),
        Cycle("read", top, expect=CHECKER),
        Cycle("read", 0, expect=CHECKER ^ ONES),
        Cycle("write", top, CHECKER ^ ONES),
        Cycle("read", top, expect=CHECKER ^ ONES),
        Cycle("idle"),
        Cycle("read", 0, expect=CHECKER ^ ONES, cen_setup_ns=2.5),
        Cycle("idle"),
    ]
    state = {row: ONES for row in range(1, top)}
    period = PERIODS_NS[corner]
    return Pattern(f"function_period_{corner}", cycles, state=state, period_ns=period, high_ns=period / 2)


PATTERNS = {name: globals()[name] for name in
            ("function_full", "function_corners", "read_access", "read_access_long", "write_time", "rbl_droop",
             "read_energy", "interlocks")}
PATTERNS.update({f"function_period_{corner}": functools.partial(function_period, corner) for corner in PERIODS_NS})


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
    CEN alone may move earlier where a cycle asks for its setup. Each
    deselected cycle gives a window, from the falling edge before it to
    its own falling edge, in which precharge must not start."""
    period, high = pattern.period_ns, pattern.high_ns
    clock, reset = Wave(0), Wave(0)
    chip, write = Wave(1), Wave(1)
    address = [Wave(0) for _ in range(4)]
    data = [Wave(0) for _ in range(COLUMNS)]
    reset.set(RESET_NS, 1)
    checks, edges, labels, windows = [], [], {}, []
    launch, edge, last_fall = 0.0, FIRST_NS, RESET_NS

    for cycle in pattern.cycles:
        if cycle.kind == "stop":
            edge += cycle.stop_ns
            checks.append({"time_ns": edge - 1.0, "word": cycle.expect, "check": cycle.check, "address": None})
            launch = max(launch, edge - period + HOLD_NS)
            continue
        chip.set(edge - cycle.cen_setup_ns if cycle.cen_setup_ns is not None else launch, int(cycle.kind == "idle"))
        write.set(launch, int(cycle.kind != "write"))
        for bit, wave in enumerate(address):
            wave.set(launch, (cycle.address >> bit) & 1)
        if cycle.kind == "write":
            for bit, wave in enumerate(data):
                wave.set(launch, (cycle.word >> bit) & 1)
        fall = edge + (cycle.high_ns or high)
        clock.set(edge, 1)
        clock.set(fall, 0)
        if cycle.reset:
            reset.set(edge + cycle.reset[0], 0)
            reset.set(edge + cycle.reset[1], 1)
        if cycle.label:
            labels[cycle.label] = edge
        if cycle.kind == "read":
            checks.append({"time_ns": edge + period - SETTLE_NS, "word": cycle.expect, "check": cycle.check,
                           "address": cycle.address})
        if cycle.kind == "idle":
            windows.append([max(last_fall, RESET_NS), fall])
        last_fall = fall
        edges.append(edge)
        launch = edge + (cycle.hold_ns or HOLD_NS)
        edge += period

    end_ns = edge
    return clock, chip, write, reset, address, data, checks, edges, labels, windows, end_ns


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
    clock, chip, write_enable, reset, address, data, checks, times, labels, windows, end_ns = build(pattern)
    rule = "* " + "-" * 66
    lines = [rule, f"* {pattern.name}.spice: stimulus for the {pattern.name} bench", rule,
             "* Written by scripts/patterns.py; edit the script, not this file.", "",
             f".param t_end = {end_ns:g}n"] + [f".param t_{label} = {edge:g}n" for label, edge in labels.items()]
    # The control blocks of the decks read the labels through .csparam.
    lines += [f".csparam t_{label} = {edge:g}n" for label, edge in labels.items()] + ["",
             "* inputs", clock.spice("clk"), chip.spice("cen"), write_enable.spice("wen"), reset.spice("rst_n")]
    lines += [wave.spice(f"a{bit}") for bit, wave in enumerate(address)]
    lines += [wave.spice(f"d{bit}") for bit, wave in enumerate(data)]
    if pattern.array:
        lines += ["", "* initial cell states"] + state_lines(pattern.state, pattern.array)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{pattern.name}.spice").write_text("\n".join(lines) + "\n")
    summary = {"bench": pattern.name, "rising_edges": len(times), "end_ns": end_ns, "period_ns": pattern.period_ns,
               "high_ns": pattern.high_ns, "labels": labels, "checks": checks, "deselected_windows": windows}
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
# Each access of row 0 is followed by the clock stopped high and then low.
# CEN stays low through the read's low phase, so that stop is the idle
# state with precharged bitlines, and is high from the write on.
STANDBY_ACCESSES = ["read", "write", "deselect"]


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


def standby(folder, name="standby_leakage"):
    """One macro with each block on a supply source of its own, through a
    read, a write and a deselected cycle of row 0, each followed by the
    clock stopped high and then low for STOP_NS. The write stores the
    word that row 0 already holds in the run's data pattern."""
    rule = "* " + "-" * 66
    edges = [FIRST_NS + 2 * STOP_NS * index for index in range(len(STANDBY_ACCESSES))]
    end_ns = edges[-1] + 2 * STOP_NS
    lines = [rule, f"* {name}.spice: macro held for the {name} bench", rule,
             "* Written by scripts/patterns.py; edit the script, not this file.", "",
             f".param t_end = {end_ns:g}n", "", "* inputs"]
    clock, reset, chip, write = Wave(0), Wave(0), Wave(0), Wave(1)
    reset.set(RESET_NS, 1)
    for access, edge in zip(STANDBY_ACCESSES, edges):
        clock.set(edge, 1)
        clock.set(edge + STOP_NS, 0)
        if access == "read":
            write.set(edge + HOLD_NS, 0)
        if access == "write":
            write.set(edge + HOLD_NS, 1)
            chip.set(edge + HOLD_NS, 1)
    lines += [clock.spice("clk"), reset.spice("rst_n"), chip.spice("cen"), write.spice("wen"), Wave(0).spice("zero")]
    for bit in range(COLUMNS):
        ones = [number for number, (_, state) in STANDBY_PATTERNS.items() if (state.get(0, 0) >> bit) & 1]
        test = " || ".join(f"pattern == {number}" for number in ones) or "0"
        lines.append(f"vin_d{bit} in_d{bit} 0 {{vdd * ({test} ? 1 : 0)}}")

    control = ["done", "idle", "pre_n", "park", "rwl_en", "sae", "wwl_en", "wde"]
    address = [f"addr{bit}" for bit in range(4)]
    data = [f"d{bit}" for bit in range(COLUMNS)]
    lines += ["", "* supplies, one for each block"]
    lines += [f"{'v' + block:<12} {'vdd_' + block:<14} 0 {{vdd}}" for block in BLOCKS]
    lines += ["", "* data inputs through kit buffers"]
    lines += [f"xbuffer_d{bit:<3} in_d{bit:<3} 0 0 vddio vddio d{bit:<3} sky130_fd_sc_hd__buf_2" for bit in range(COLUMNS)]
    lines += [f"cload_d{bit:<3} d{bit:<3} 0 10f" for bit in range(COLUMNS)]
    lines += ["", "* macro"]
    lines.append("xctrl clk cen wen rst_n zero zero zero zero " + " ".join(control + address) + " vdd_ctrl 0 zapsram8_ctrl")
    core = control[2:] + address + data + [f"q{bit}" for bit in range(COLUMNS)] + control[:2]
    core += [f"vdd_{block}" for block in BLOCKS[1:]] + ["0"]
    lines.append(wrap_words("xcore " + " ".join(core) + " zapsram8_core"))
    lines += [f"cload_q{bit:<3} q{bit:<3} 0 10f" for bit in range(COLUMNS)]
    lines += ["", "* initial cell states"] + standby_state_lines("xcore.xarray")

    lines += ["", "* measures"]
    states = []
    for access, edge in zip(STANDBY_ACCESSES, edges):
        for level, end in (("high", edge + STOP_NS), ("low", edge + 2 * STOP_NS)):
            state = f"{access}_{level}"
            states.append(state)
            for block in BLOCKS:
                lines.append(f".meas tran i_{block}_{state}_na avg par('-i(v{block}) * 1e9') "
                             f"from={end - WINDOW_NS:g}n to={end:g}n")
            total = " + ".join(f"i_{block}_{state}_na" for block in BLOCKS)
            lines.append(f".meas tran i_{state}_ua param='({total}) * 1e-3'")
    # Two cells of row 0 show which pattern the run held, and that it held.
    for column in (0, 1):
        lines.append(f".meas tran q0_{column}_held find v(xcore.xarray.q0_{column}) at={end_ns - 10:g}n")
    worst = f"i_{states[0]}_ua"
    for state in states[1:]:
        worst = f"max({worst}, i_{state}_ua)"
    lines.append(f".meas tran i_leak_ua param='{worst}'")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text("\n".join(lines) + "\n")


def wrap_words(line, width=100):
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("names", nargs="*", default=sorted(PATTERNS) + ["standby_leakage"])
    arguments = parser.parse_args(argv)
    for name in arguments.names:
        if name == "standby_leakage":
            standby(arguments.folder)
        else:
            write(PATTERNS[name](), arguments.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
