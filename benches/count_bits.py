# ------------------------------------------------------------------
# count_bits.py: read-back score of a macro function bench
# ------------------------------------------------------------------
"""Samples Q at each check time of a pattern and scores the bits.

A bit counts as read when Q lies within 20% of VDD of the expected
rail. Checks named count add to bits_correct; any other check is a gate,
and bits_correct is printed only when every gate reads back whole, the
precharge line never falls through half VDD in a deselected cycle's
window and, where the run saw the controller's clock-edge count, that
count equals the edges the bench drove.
"""

import argparse
import json
import os
import sys
from pathlib import Path

from waves import WaveError, falls_between, level_at, read_waves, wave

WIDTH = 16
MARGIN = 0.2
PRECHARGE = "pre_n_i"


def bit_errors(waves, word, time_s, vdd):
    """How many of the 16 Q bits are not at the rail that word gives."""
    errors = 0
    for bit in range(WIDTH):
        level = level_at(waves, f"q{bit}", time_s)
        want = (word >> bit) & 1
        errors += not (level > (1 - MARGIN) * vdd if want else level < MARGIN * vdd)
    return errors


def score(waves, pattern, vdd):
    """(bits_correct or None, {gate: errors}, edges seen or None)."""
    if wave(waves, "time")[-1] < max(check["time_ns"] for check in pattern["checks"]) * 1e-9:
        raise WaveError("the run ended before the last check")
    correct, gates = 0, {}
    for check in pattern["checks"]:
        errors = bit_errors(waves, check["word"], check["time_ns"] * 1e-9, vdd)
        if check["check"] == "count":
            correct += WIDTH - errors
        else:
            gates[check["check"]] = gates.get(check["check"], 0) + errors
    windows = pattern.get("deselected_windows", [])
    if windows:
        names = [name for name in waves if name.endswith(PRECHARGE)]
        if len(names) != 1:
            raise WaveError(f"the waveforms need one {PRECHARGE} column to check the deselected cycles")
        gates["precharge_in_deselect"] = sum(falls_between(waves, names[0], vdd / 2, start * 1e-9, end * 1e-9)
                                             for start, end in windows)
    edges = None
    if "edges" in waves:
        edges = int(round(waves["edges"][-1]))
        gates["clock_edges"] = abs(edges - pattern["rising_edges"])
    whole = all(errors == 0 for errors in gates.values())
    return (correct if whole else None), gates, edges


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench")
    parser.add_argument("--waves", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ".")) / "q.txt")
    parser.add_argument("--pattern", type=Path)
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    arguments = parser.parse_args(argv[1:])
    pattern_path = arguments.pattern or Path("build/stimulus") / f"{arguments.bench}.json"
    try:
        if arguments.vdd is None:
            raise WaveError("no supply voltage: give --vdd or SIGNOFF_VDD")
        if not pattern_path.is_file():
            raise WaveError(f"{pattern_path} is missing")
        try:
            pattern = json.loads(pattern_path.read_text())
        except json.JSONDecodeError as error:
            raise WaveError(f"{pattern_path}: {error}") from None
        correct, gates, edges = score(read_waves(arguments.waves), pattern, float(arguments.vdd))
    except WaveError as error:
        print(f"count_bits.py: {error}", file=sys.stderr)
        return 1
    for name, errors in gates.items():
        print(f"{name}_errors = {errors}")
    if edges is not None:
        print(f"clock_edges_seen = {edges}")
    if correct is None:
        print("count_bits.py: a gate failed, so no bits_correct is given", file=sys.stderr)
        return 0
    print(f"bits_correct = {correct}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
