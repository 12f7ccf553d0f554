# ------------------------------------------------------------------
# read_access.py: clock-to-output time of the critical read
# ------------------------------------------------------------------
"""Read access of column 15 from the read_access bench's waveforms.

Access runs from CLK at 50% to Q within 10% of its final level, for the
slower of the read of 1 after 0 and the read of 0 after 1. No figure is
given unless Q ends on the right rail after each read and stays above
90% of VDD through the read of 1 after 1.
"""

import argparse
import json
import os
import sys
from pathlib import Path

from waves import WaveError, crossing, level_at, read_waves, wave

SETTLE_S = 0.5e-9
CLOCK  = "clk"
OUTPUT = "q15"
STAGES = [("controller", "xmacro.rwl_en"), ("wordline", "xmacro.xcore.rwl15"), ("bitline", "xmacro.xcore.rbl15")]
SENSE  = "xmacro.xcore.sae_i"


def clock_edge(waves, label_s, vdd):
    return crossing(waves, CLOCK, vdd / 2, label_s - 1e-9, rising=True)


def access(waves, labels, vdd, period_s):
    """{figure: value in ns}, or WaveError where a level check fails.
    Levels are checked just before the next rising edge."""
    settled_s = period_s - SETTLE_S
    rise_edge = clock_edge(waves, labels["read_1_after_0"] * 1e-9, vdd)
    fall_edge = clock_edge(waves, labels["read_0_after_1"] * 1e-9, vdd)
    steady_edge = clock_edge(waves, labels["read_1_after_1"] * 1e-9, vdd)

    if level_at(waves, OUTPUT, rise_edge + settled_s) <= 0.9 * vdd:
        raise WaveError("Q does not end above 90% of VDD after the read of 1")
    if level_at(waves, OUTPUT, fall_edge + settled_s) >= 0.1 * vdd:
        raise WaveError("Q does not end below 10% of VDD after the read of 0")
    time, output = wave(waves, "time"), wave(waves, OUTPUT)
    window = (time >= steady_edge) & (time <= steady_edge + period_s)
    if not window.any() or output[window].min() <= 0.9 * vdd:
        raise WaveError("Q dips below 90% of VDD in the read of 1 after 1")

    rise = crossing(waves, OUTPUT, 0.9 * vdd, rise_edge, rising=True) - rise_edge
    fall = crossing(waves, OUTPUT, 0.1 * vdd, fall_edge, rising=False) - fall_edge
    figures = {"t_access_ns": max(rise, fall) * 1e9, "t_read_1_ns": rise * 1e9, "t_read_0_ns": fall * 1e9}

    start = rise_edge
    for name, node in STAGES:
        if node in waves:
            falling = name == "bitline"
            at = crossing(waves, node, vdd / 2, start, rising=not falling)
            figures[f"t_{name}_ns"] = (at - start) * 1e9
            start = at
    if SENSE in waves:
        instant = crossing(waves, SENSE, vdd / 2, rise_edge, rising=False)
        figures["t_sense_instant_ns"] = (instant - rise_edge) * 1e9
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--waves", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "access.txt")
    parser.add_argument("--pattern", type=Path, default=Path("build/stimulus/read_access.json"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.vdd is None:
            raise WaveError("no supply voltage: give --vdd or SIGNOFF_VDD")
        if not arguments.pattern.is_file():
            raise WaveError(f"{arguments.pattern} is missing")
        try:
            pattern = json.loads(arguments.pattern.read_text())
            labels, period_s = pattern["labels"], float(pattern["period_ns"]) * 1e-9
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise WaveError(f"{arguments.pattern}: no labels or period ({error})") from None
        figures = access(read_waves(arguments.waves), labels, float(arguments.vdd), period_s)
    except WaveError as error:
        print(f"read_access.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
