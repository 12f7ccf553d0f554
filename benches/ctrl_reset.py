# ------------------------------------------------------------------
# ctrl_reset.py: controller outputs left unknown by reset
# ------------------------------------------------------------------
"""Runs benches/ctrl/ctrl_reset.sv, which resets the macro model with CLK
held high and held low and every other input unknown, and prints how many
controller outputs stay unknown."""

import argparse
import re
import sys

from ctrl_bench import (TIMEOUT_S, BenchError, model_parameters, parameters_file, parse_log,
                        run_folder, simulate)

BENCH   = "benches/ctrl/ctrl_reset.sv"
SUMMARY = ["unknown_outputs", "follows_input", "outputs_checked"]
ITEM    = re.compile(r"^(unknown|follows_input): \S.*$")

# two clock levels, two instants, ten output bits
OUTPUTS = 40


def reset_figures(text):
    """Summary figures of a ctrl_reset log, checked against its listed outputs."""
    figures, listed = parse_log(text, SUMMARY, ITEM)
    unknown = [line for line in listed if line.startswith("unknown:")]
    following = [line for line in listed if line.startswith("follows_input:")]
    if figures["unknown_outputs"] != len(unknown):
        raise BenchError(f"the log counts {figures['unknown_outputs']} unknown outputs but lists {len(unknown)}")
    if figures["follows_input"] != len(following):
        raise BenchError(f"the log counts {figures['follows_input']} outputs that follow inputs "
                         f"but lists {len(following)}")
    if figures["outputs_checked"] != OUTPUTS:
        raise BenchError(f"the bench checked {figures['outputs_checked']} outputs, not {OUTPUTS}")
    return figures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", help="model parameter file; skips the block runs")
    parser.add_argument("--work", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds allowed to vvp")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.work)
        parameters = parameters_file(arguments.parameters, folder)
        text = simulate(folder, "ctrl_reset", BENCH, parameters, (), arguments.timeout)
        figures, unknown = reset_figures(text)
    except (BenchError, model_parameters.ParameterError) as error:
        print(f"ctrl_reset.py: {error}", file=sys.stderr)
        return 1
    for line in unknown:
        print(line, file=sys.stderr)
    for name in SUMMARY:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
