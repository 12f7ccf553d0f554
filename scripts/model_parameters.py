# ------------------------------------------------------------------
# model_parameters.py: block runs that parameterise the macro model
# ------------------------------------------------------------------
"""Runs the block decks of benches/model at one corner and writes the
parameters that the real-number model reads."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
DECKS  = ROOT / "benches" / "model"
KIT_HD = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = [ROOT / "spice" / "zapsram8_core.spice", ROOT / "spice" / "zapsram8.spice"]

I_PROBE_A = 20e-6
ROWS      = 16
COLUMNS   = 16

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class ParameterError(Exception):
    pass


# ------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------
def corner_header(process, vdd, temp, res="high", cap="high", pdk_root=None):
    """Model lines for a corner of the kit's combined library, for runs that
    no sign-off corner gives (the controller flow's arrival times)."""
    if process not in ("tt", "ss", "ff", "sf", "fs") or res not in ("low", "high") or cap not in ("low", "high"):
        raise ParameterError(f"no such corner: {process} res {res} cap {cap}")
    combined = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [f"* {process}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/parameters_fet_{process}.spice",
              f".include {combined}/continuous/parameters_res_{res}.spice",
              f".include {combined}/continuous/parameters_cap_{cap}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
              f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
              ".option seed=1 klu", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def parse_figures(text, names):
    """{name: value} of the lines after 'figures'. Every name must be there,
    and a value that is not a finite number is an error."""
    if "figures" not in text:
        raise ParameterError("the run printed no figures")
    found = {}
    for line in text.split("figures", 1)[1].splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ParameterError(f"unreadable value: {line.strip()}") from None
            if value != value or value in (float("inf"), float("-inf")):
                raise ParameterError(f"not a number: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ParameterError("missing figures: " + ", ".join(missing))
    return {name: found[name] for name in names}


def run_deck(folder, name, header, netlist, params, extra=""):
    """Runs benches/model/NAME.sp after the corner's models and the block
    netlists, in FOLDER, and returns ngspice's output."""
    deck = folder / f"{name}.sp"
    setting = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_HD
    lines = [f"* {name}: model parameter run", f".include {header}", f".include {netlist}", f".include {kit}"]
    lines += [f".include {level}" for level in LEVELS]
    lines += [f".param {setting}" if setting else "", extra, f".include {DECKS / (name + '.sp')}", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ParameterError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise ParameterError(f"{name}: {line.strip()}")
    return result.stdout


def cell_states(vdd):
    """Every data cell of the array stores 1."""
    return "\n".join(f".ic v(xcore.xarray.q{row}_{column})={vdd} v(xcore.xarray.qb{row}_{column})=0"
                     for row in range(ROWS) for column in range(COLUMNS)) + "\n"


# ------------------------------------------------------------------
# Bitline equations
# ------------------------------------------------------------------
def effective_current(table, low, high):
    """The constant current that discharges a linear capacitance from HIGH
    to LOW in the same time as the current table I(V) does:
    (HIGH - LOW) / integral of dV / I(V)."""
    if not low < high:
        raise ParameterError(f"empty swing from {high} to {low} V")
    points = sorted((v, i) for v, i in table if low <= v <= high)
    if len(points) < 3 or points[0][0] > low + 0.02 or points[-1][0] < high - 0.02:
        raise ParameterError(f"the current table does not span {low} to {high} V")
    if any(i <= 0 for _, i in points):
        raise ParameterError("the cell current is not positive over the swing")
    integral = sum((v1 - v0) * (1 / i0 + 1 / i1) / 2 for (v0, i0), (v1, i1) in zip(points, points[1:]))
    return (points[-1][0] - points[0][0]) / integral


def read_table(path):
    """Rows of (voltage, current) from an ngspice wrdata file."""
    if not path.is_file():
        raise ParameterError(f"{path.name} is missing")
    table = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            table.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            raise ParameterError(f"{path.name}: unreadable line: {line.strip()}") from None
    if not table:
        raise ParameterError(f"{path.name} is empty")
    return table


def capacitance_ff(probe_ns, swing_v):
    """Capacitance in fF that a probe current of I_PROBE_A takes PROBE_NS to
    move through SWING_V."""
    if probe_ns <= 0 or swing_v <= 0:
        raise ParameterError(f"no capacitance from {probe_ns} ns over {swing_v} V")
    return I_PROBE_A * probe_ns * 1e-9 / swing_v * 1e15


# ------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------
TRIP_FIGURES = ["v_trip", "v_detect"]
CONTROLLER_FIGURES = ["ctrl_read_ns", "ctrl_sense_ns", "ctrl_pre_ns", "ctrl_clear_ns", "ctrl_sense_clear_ns",
                      "ctrl_write_ns", "ctrl_wde_ns", "ctrl_write_clear_ns",
                      "charge_ctrl_read_pc", "charge_ctrl_write_pc", "charge_ctrl_idle_pc"]
CORE_FIGURES = ["probe_column_ns", "probe_replica_ns", "precharge_ns",
                "read_wordline_ns", "replica_wordline_ns", "precharge_wordline_ns", "precharge_replica_ns", "sense_inverter_ns", "detector_ns", "done_to_sense_ns",
                "sense_enable_ns", "latch_rise_ns", "latch_fall_ns", "idle_fall_ns", "wordline_fall_ns",
                "done_fall_ns", "idle_rise_read_ns", "bitline_read_ns", "replica_bitline_ns",
                "write_wordline_ns", "write_ns", "write_done_ns", "write_done_fall_ns", "idle_rise_write_ns",
                "charge_read_ones_pc", "charge_write_pc", "charge_read_zeros_pc"]
LEAKAGE_FIGURES = ["leak_cell_one_na", "leak_cell_zero_na", "leak_precharge_na", "leak_sense_na", "leak_write_na",
                   "leak_row_on_na", "leak_row_off_na", "leak_decoder_na", "leak_core_ctrl_na",
                   "leak_controller_na"]

# cells of the array: 256 data cells, 16 replica-row cells, 16 dummies and
# the active replica; 17 precharge devices and write drivers with the
# replica column's
ARRAY_CELLS      = 289
PRECHARGE_CELLS  = 17
WRITE_DRIVERS    = 17


def derive(vdd, trip, current_table, controller, core, leakage):
    """The model's parameters from the block figures."""
    parameters = {"vdd_v": vdd}
    parameters.update(trip)
    parameters["i_cell_ua"] = effective_current(current_table, trip["v_trip"], vdd) * 1e6
    parameters["i_cell_replica_ua"] = effective_current(current_table, trip["v_detect"], vdd) * 1e6
    parameters["c_rbl_ff"] = capacitance_ff(core["probe_column_ns"], vdd - trip["v_trip"])
    parameters["c_rbl_replica_ff"] = capacitance_ff(core["probe_replica_ns"], vdd - trip["v_detect"])
    for name in CONTROLLER_FIGURES + CORE_FIGURES:
        if not name.startswith("probe_"):
            parameters[name] = controller[name] if name in controller else core[name]

    # standby: the worse stored value in every cell, one selected row driver
    cell = max(leakage["leak_cell_one_na"], leakage["leak_cell_zero_na"])
    shares = {
        "standby_array_na":     ARRAY_CELLS * cell + PRECHARGE_CELLS * leakage["leak_precharge_na"],
        "standby_row_na":       leakage["leak_row_on_na"] + (ROWS - 1) * leakage["leak_row_off_na"]
                                + leakage["leak_decoder_na"],
        "standby_column_na":    COLUMNS * leakage["leak_sense_na"] + WRITE_DRIVERS * leakage["leak_write_na"],
        "standby_control_na":   leakage["leak_core_ctrl_na"] + leakage["leak_controller_na"],
    }
    parameters.update(shares)
    parameters["i_standby_ua"] = sum(shares.values()) / 1000
    return parameters


def extract(folder, header, netlist, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    common = {}
    trip = parse_figures(run_deck(folder, "trip", header, netlist, common), TRIP_FIGURES)
    run_deck(folder, "cell", header, netlist, common)
    table = read_table(folder / "cell_current.txt")
    controller = parse_figures(run_deck(folder, "controller", header, netlist, common), CONTROLLER_FIGURES)
    leakage = parse_figures(run_deck(folder, "leakage", header, netlist, common), LEAKAGE_FIGURES)
    (folder / "cells_ones.spice").write_text(cell_states(vdd))
    core = parse_figures(run_deck(folder, "core", header, netlist,
                                  dict(common, v_trip=trip["v_trip"], v_detect=trip["v_detect"],
                                       i_probe=I_PROBE_A)), CORE_FIGURES)
    return derive(vdd, trip, table, controller, core, leakage)


def signoff_parameters(folder):
    """Block runs at the corner that signoff gives a command bench, written
    into FOLDER/blocks. Returns the parameter file and the parameters."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise ParameterError(f"run under signoff ({error})") from None
    for path in (header, netlist):
        if not path.is_file():
            raise ParameterError(f"no such file {path}")
    blocks = folder / "blocks"
    parameters = extract(blocks, header, netlist, vdd)
    path = blocks / "parameters.txt"
    write_parameters(path, parameters, os.environ.get("SIGNOFF_CORNER", "unknown"))
    return path, parameters


def write_parameters(path, parameters, corner):
    lines = [f"# Model parameters at {corner}, written by scripts/model_parameters.py"]
    lines += [f"{name:<24} {value:.6g}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, required=True, help="run folder; parameters.txt goes here")
    parser.add_argument("--header", type=Path, help="corner models, default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", type=Path, help="block netlists, default $SIGNOFF_NETLIST")
    parser.add_argument("--corner", help="write the header for PROCESS,VDD,TEMP instead")
    arguments = parser.parse_args(argv[1:])
    try:
        folder = arguments.out.resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if arguments.corner:
            process, vdd, temp = arguments.corner.split(",")
            header = folder / "header.spice"
            header.write_text(corner_header(process, float(vdd), float(temp)))
            corner = arguments.corner
        else:
            header = arguments.header or Path(os.environ.get("SIGNOFF_HEADER", ""))
            vdd = os.environ.get("SIGNOFF_VDD")
            corner = os.environ.get("SIGNOFF_CORNER", "unknown")
            if vdd is None or not header.is_file():
                raise ParameterError("no corner: give --corner, or run under signoff")
        netlist = arguments.netlist or Path(os.environ.get("SIGNOFF_NETLIST", ""))
        if not netlist.is_file():
            raise ParameterError("no block netlist: give --netlist, or run under signoff")
        parameters = extract(folder, header.resolve(), netlist.resolve(), float(vdd))
        write_parameters(folder / "parameters.txt", parameters, corner)
    except (ParameterError, ValueError) as error:
        print(f"model_parameters.py: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
