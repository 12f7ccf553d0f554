# ------------------------------------------------------------------
# model.py: model read access against the transistors
# ------------------------------------------------------------------
"""Block runs for the model's parameters, the model's critical reads in
Icarus, and the same reads on transistors, at the corner signoff gives.
--model-only leaves out the transistors, for the datasheet's sweeps."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import model_parameters                               # noqa: E402
from read_access import access                        # noqa: E402
from waves import WaveError, read_waves               # noqa: E402

SOURCES  = ["rtl/zapsram8_ctrl.sv", "rtl/zapsram8_core_model.sv", "rtl/zapsram8_model.sv",
            "benches/model/model_read.sv"]
STIMULUS = ROOT / "build" / "stimulus" / "read_access.spice"
PATTERN  = ROOT / "build" / "stimulus" / "read_access.json"
RUN      = ROOT / "benches" / "include" / "read_access_run.spice"
FIGURE   = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------
# Model
# ------------------------------------------------------------------
def run_model(folder, parameters):
    """{figure: value} that the model's critical reads print."""
    program = folder / "model_read.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "model_read", "-o", str(program)] + SOURCES,
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog: " + compiled.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(program), f"+parameters={parameters}"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "model_read.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise BenchError("the model's reads failed, see model_read.log")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "t_access_ns" not in figures:
        raise BenchError("the model printed no read access")
    return figures


# ------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------
def inline(path):
    """The deck text of PATH with its includes resolved from its own folder,
    and without its own supply parameter, which the corner's header sets."""
    lines = []
    for line in path.read_text().splitlines():
        stripped = line.strip()
        if re.match(r"\.param\s+vdd\s*=", stripped, re.IGNORECASE):
            continue
        if stripped.lower().startswith(".include"):
            lines.append(inline((path.parent / stripped.split(None, 1)[1].strip()).resolve()))
            continue
        lines.append(line)
    return "\n".join(lines)


def run_transistors(folder, header, netlist, vdd):
    """Read access of the critical reads on the transistor macro."""
    if not STIMULUS.is_file() or not PATTERN.is_file():
        raise BenchError("no read_access stimulus: run make stimulus")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / model_parameters.KIT_HD
    deck = folder / "transistors.sp"
    text = [f"* transistors: critical reads", f".include {header}", f".include {netlist}", f".include {kit}"]
    text += [f".include {level}" for level in model_parameters.LEVELS]
    text += [f".include {STIMULUS}", inline(RUN), ".end"]
    deck.write_text("\n".join(text) + "\n")
    (folder / ".spiceinit").write_text(model_parameters.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "transistors.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"transistor read: ngspice exited {result.returncode}, see transistors.log")
    pattern = json.loads(PATTERN.read_text())
    try:
        return access(read_waves(folder / "access.txt"), pattern["labels"], vdd, float(pattern["period_ns"]) * 1e-9)
    except WaveError as error:
        raise BenchError(f"transistor read: {error}") from None


def error_pct(model_ns, transistor_ns):
    if transistor_ns <= 0:
        raise BenchError(f"no error against a read access of {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------
def main(argv):
    model_only = "--model-only" in argv[1:]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model.py: run under signoff ({error})", file=sys.stderr)
        return 1
    try:
        path, parameters = model_parameters.signoff_parameters(folder)
        model = run_model(folder, path)
        if not model_only:
            transistors = run_transistors(folder, header, netlist, vdd)
            error = error_pct(model["t_access_ns"], transistors["t_access_ns"])
    except (BenchError, model_parameters.ParameterError, subprocess.TimeoutExpired) as failure:
        print(f"model.py: {failure}", file=sys.stderr)
        return 1
    if not model_only:
        print(f"read_error_pct = {error:.3f}")
        print(f"transistor_access_ns = {transistors['t_access_ns']:.4f}")
    print(f"model_access_ns = {model['t_access_ns']:.4f}")
    for name in ("t_sense_instant_ns", "t_write_ns", "t_read_cycle_ns", "t_write_cycle_ns", "t_cycle_ns",
                 "e_read_pj", "e_write_pj", "e_leakage_pj", "i_standby_ua"):
        print(f"model_{name[2:] if name.startswith('t_') else name} = {model[name]:.5g}")
    for name in ("c_rbl_ff", "i_cell_ua", "v_trip", "v_detect", "bitline_read_ns", "replica_bitline_ns"):
        print(f"block_{name} = {parameters[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
