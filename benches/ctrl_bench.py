# ------------------------------------------------------------------
# ctrl_bench.py: controller bench on the macro model in Icarus
# ------------------------------------------------------------------
"""Runs benches/ctrl/ctrl_bench.sv on the macro model with the model's
parameters at the corner signoff gives, or from --parameters, and prints
the failures of its self-checks."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_parameters                               # noqa: E402

MODEL     = ["rtl/zapsram8_ctrl.sv", "rtl/zapsram8_core_model.sv", "rtl/zapsram8_model.sv"]
BENCH     = "benches/ctrl/ctrl_bench.sv"
SUMMARY   = ["failures", "reads_checked", "writes", "cycles", "seed"]
TIMEOUT_S = 600
SHOWN     = 10

FIGURE  = re.compile(r"^([a-z_]+) = ([0-9]+)$")
FAILURE = re.compile(r"^failure: [0-9]+\.[0-9]+ ns \S.*$")
FINISH  = re.compile(r"^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9a-z]+\)$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
def parameters_file(given, folder):
    """The model's parameter file: GIVEN, or the block runs at the corner
    that signoff gives, written into FOLDER/blocks."""
    if given:
        path = Path(given).resolve()
        if not path.is_file():
            raise BenchError(f"no parameter file {path}")
        return path
    path, _ = model_parameters.signoff_parameters(folder)
    return path


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("give --work, or run under signoff")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------
def simulate(folder, top, bench, parameters, plusargs=(), timeout_s=TIMEOUT_S):
    """Compiles the model with BENCH and runs it; returns vvp's output.
    The whole output goes to FOLDER/TOP.log."""
    program = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program)] + MODEL + [bench],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog exited {compiled.returncode}, see {log}")
    try:
        result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}"] + list(plusargs),
                                cwd=folder, capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as timeout:
        partial = timeout.stdout or b""
        log.write_bytes(partial if isinstance(partial, bytes) else partial.encode())
        raise BenchError(f"vvp ran past {timeout_s} s, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode}, see {log}")
    return result.stdout


# ------------------------------------------------------------------
# Log
# ------------------------------------------------------------------
def parse_log(text, names, items):
    """({figure: count}, [item lines]) of a bench log. Each line must be a
    figure of NAMES, a line that ITEMS matches, or Icarus's $finish note,
    and every figure must come exactly once."""
    figures, listed = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        if items.match(line):
            listed.append(line)
            continue
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            raise BenchError(f"line {number} cannot be read: {line[:120]}")
        if match.group(1) in figures:
            raise BenchError(f"line {number} repeats {match.group(1)}")
        figures[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError("the log has no " + ", ".join(missing))
    return figures, listed


def bench_figures(text):
    """Summary figures of a ctrl_bench log, checked against its failure lines."""
    figures, failures = parse_log(text, SUMMARY, FAILURE)
    if figures["failures"] != len(failures):
        raise BenchError(f"the log counts {figures['failures']} failures but lists {len(failures)}")
    if figures["cycles"] == 0:
        raise BenchError("the bench ran no cycle")
    return figures, failures


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", help="model parameter file; skips the block runs")
    parser.add_argument("--work", help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--seed", type=int, help="seed of the random cycles")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds allowed to vvp")
    arguments = parser.parse_args(argv)
    try:
        folder = run_folder(arguments.work)
        parameters = parameters_file(arguments.parameters, folder)
        plusargs = [] if arguments.seed is None else [f"+seed={arguments.seed}"]
        text = simulate(folder, "ctrl_bench", BENCH, parameters, plusargs, arguments.timeout)
        figures, failures = bench_figures(text)
    except (BenchError, model_parameters.ParameterError) as error:
        print(f"ctrl_bench.py: {error}", file=sys.stderr)
        return 1
    for line in failures[:SHOWN]:
        print(line, file=sys.stderr)
    for name in SUMMARY:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
