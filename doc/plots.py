# ------------------------------------------------------------------
# plots.py: datasheet curves from the curves runs
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                       # noqa: E402
from matplotlib.patches import Rectangle              # noqa: E402
from matplotlib.ticker import FixedLocator, FuncFormatter, NullLocator  # noqa: E402
import numpy as np                                    # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import snm                                            # noqa: E402
from waves import WaveError, crossing, read_waves     # noqa: E402

LIMITS   = ROOT / "signoff" / "zapsram8.limits.toml"
PATTERN  = ROOT / "build" / "stimulus" / "read_access.json"
FIGURE   = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")
SIZE     = (6.4, 4.0)
DPI      = 100

CORNERS  = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.5, 1.65, 1.8, 1.98]
TEMPS    = [-40, 0, 27, 55, 85]
STATES   = [("read_low", "idle, selected, CLK low"), ("deselect_low", "parked, deselected, CLK low")]
SIGNALS  = [("clk", "CLK"), ("xmacro.rwl_en", "RWL_EN"), ("xmacro.xcore.rwl15", "RWL15"),
            ("xmacro.xcore.rbl15", "RBL15"), ("xmacro.xcore.sae_i", "SAE_I"), ("q15", "Q15")]


class CurveError(Exception):
    pass


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------
def runs(top, name, bench):
    """Run folders of one bench under top/name/spec/bench."""
    folder = top / name / "spec" / bench
    found = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise CurveError(f"no runs in {folder}: run make curves")
    return found


def conditions(run):
    """(process, vdd, temp) that signoff wrote into the run's header."""
    for name in ("header.spice", "run.sp"):
        path = run / name
        if path.is_file():
            text = path.read_text()
            break
    else:
        raise CurveError(f"{run} has neither header.spice nor run.sp")
    process = re.search(r"/corners/([a-z]{2})\.spice", text)
    vdd = re.search(r"^\.param vdd\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    temp = re.search(r"^\.temp\s+([-+0-9.eE]+)", text, re.MULTILINE)
    if not (process and vdd and temp):
        raise CurveError(f"{path}: no process, supply or temperature")
    return process.group(1), float(vdd.group(1)), float(temp.group(1))


def figures(path):
    """{name: [values in the order printed]} from a log."""
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def figure(found, name, path, count=None):
    values = found.get(name)
    if not values:
        raise CurveError(f"{path} prints no {name}")
    if count is not None and len(values) != count:
        raise CurveError(f"{path} prints {name} {len(values)} times, where {count} runs print it once each")
    if not all(math.isfinite(value) for value in values):
        raise CurveError(f"{path}: {name} is not a number")
    return values


def limit(row):
    rows = tomllib.loads(LIMITS.read_text()).get("spec", [])
    for entry in rows:
        if entry["name"] == row:
            return entry["max"]
    raise CurveError(f"{LIMITS} has no row {row}")


def save(figure_, path):
    figure_.tight_layout()
    figure_.savefig(path, dpi=DPI)
    plt.close(figure_)
    print(f"plots.py: wrote {path} ({path.stat().st_size // 1024} kB)")


def axes():
    figure_, axis = plt.subplots(figsize=SIZE)
    axis.grid(True, color="0.85", linewidth=0.6)
    return figure_, axis


# ------------------------------------------------------------------
# Read access against VDD, model
# ------------------------------------------------------------------
def read_access_vdd(top, out):
    table = {}
    for run in runs(top, "model", "model_curve"):
        process, vdd, temp = conditions(run)
        log = run / "command.log"
        table[(process, vdd)] = (figure(figures(log), "model_access_ns", log)[-1], temp, run)

    figure_, axis = axes()
    for process in CORNERS:
        missing = [vdd for vdd in SUPPLIES if (process, vdd) not in table]
        if missing:
            raise CurveError(f"no model run at {process}, {', '.join(f'{v} V' for v in missing)}")
        values = [table[(process, vdd)][0] for vdd in SUPPLIES]
        temp = table[(process, SUPPLIES[0])][1]
        axis.plot(SUPPLIES, values, marker="o", markersize=4, label=f"{process}, {temp:g} C")
    bound = limit("read_access")
    axis.axhline(bound, color="0.4", linestyle="--", linewidth=0.8, label=f"limit, {bound:g} ns")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Read access, CLK to Q (ns)")
    axis.set_xticks(SUPPLIES)
    axis.set_ylim(bottom=0)
    axis.set_title("Read access against VDD, real-number model, not transistors", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    save(figure_, out / "read_access_vdd.png")
    return {key: value[0] for key, value in table.items()}


# ------------------------------------------------------------------
# Standby current against temperature, transistors
# ------------------------------------------------------------------
def standby_temperature(top, out):
    table = {}
    for run in runs(top, "standby", "standby_leakage"):
        process, vdd, temp = conditions(run)
        if process != "ff":
            continue
        log = run / "run.log"
        found = figures(log)
        totals = figure(found, "i_leak_ua", log)
        states = {state: max(figure(found, f"i_{state}_ua", log, len(totals))) for state, _ in STATES}
        table[temp] = (max(totals), vdd, states, run)

    missing = [temp for temp in TEMPS if temp not in table]
    if missing:
        raise CurveError(f"no standby run at ff, {', '.join(f'{t} C' for t in missing)}")
    for temp in TEMPS:
        if min([table[temp][0]] + list(table[temp][2].values())) <= 0:
            raise CurveError(f"{table[temp][3] / 'run.log'}: a standby current that is not positive")
    figure_, axis = axes()
    axis.plot(TEMPS, [table[temp][0] * 1e3 for temp in TEMPS], marker="o", color="black", linewidth=1.6,
              label="macro, worst state")
    for state, label in STATES:
        axis.plot(TEMPS, [table[temp][2][state] * 1e3 for temp in TEMPS], marker=".", linewidth=0.9, label=label)
    axis.set_yscale("log")
    axis.yaxis.set_major_locator(FixedLocator([1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000]))
    axis.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.yaxis.set_minor_locator(NullLocator())
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Standby current (nA)")
    axis.set_xticks(TEMPS)
    axis.set_title(f"Standby current, ff, {table[TEMPS[0]][1]:g} V, worst data pattern, transistors", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    save(figure_, out / "standby_temperature.png")
    return table


# ------------------------------------------------------------------
# Hold butterfly, transistors
# ------------------------------------------------------------------
def largest_square(q_forced, qb_answer, qb_forced, q_answer, points=4001):
    """Lower-left corner and side of the square in the smaller lobe.
    snm.hold_margin gives only the side, so the square is found again on
    snm's rotated curves and its side checked against it."""
    side = snm.hold_margin(q_forced, qb_answer, qb_forced, q_answer, points)
    if side <= 0:
        return None, side
    u1, w1 = snm.rotated(q_forced, qb_answer)
    u2, w2 = snm.rotated(q_answer, qb_forced)
    grid = np.linspace(max(u1[0], u2[0]), min(u1[-1], u2[-1]), points)
    gap = np.interp(grid, u1, w1) - np.interp(grid, u2, w2)
    lobe = gap if gap.max() <= (-gap).max() else -gap
    index = int(np.argmax(lobe))
    if not math.isclose(lobe[index] / math.sqrt(2), side, rel_tol=1e-6):
        raise CurveError("the square found differs from snm.py's margin")
    u, low = grid[index], min(np.interp(grid[index], u1, w1), np.interp(grid[index], u2, w2))
    return ((u + low) / math.sqrt(2), (low - u) / math.sqrt(2)), side


def butterfly(top, out):
    chosen = None
    for run in runs(top, "hold", "hold_margin"):
        process, vdd, temp = conditions(run)
        if process == "sf" and temp == -40:
            chosen = (run, vdd)
    if chosen is None:
        raise CurveError(f"no hold_margin run at sf, -40 C under {top / 'hold'}")
    run, vdd = chosen
    try:
        curves = snm.read_butterfly(run / "butterfly.txt")
    except snm.ButterflyError as error:
        raise CurveError(str(error)) from None
    corner, side = largest_square(*curves)
    printed = figure(figures(run / "post.log"), "snm_mv", run / "post.log")[-1]
    if not math.isclose(printed, side * 1000, abs_tol=0.01):
        raise CurveError(f"{run / 'post.log'} prints {printed} mV, where butterfly.txt gives {side * 1000:.3f} mV")

    q_forced, qb_answer, qb_forced, q_answer = curves
    figure_, axis = axes()
    axis.plot(q_forced, qb_answer, color="tab:blue", label="QB against forced Q")
    axis.plot(q_answer, qb_forced, color="tab:red", label="Q against forced QB")
    if corner is not None:
        axis.add_patch(Rectangle(corner, side, side, fill=False, color="black", linewidth=1.0,
                                  label=f"largest square, {side * 1000:.0f} mV"))
    axis.set_xlim(0, vdd)
    axis.set_ylim(0, vdd)
    axis.set_aspect("equal")
    axis.set_xlabel("Q (V)")
    axis.set_ylabel("QB (V)")
    axis.set_title(f"Hold butterfly, sf, {vdd:g} V, -40 C, transistors", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    save(figure_, out / "butterfly.png")
    return side * 1000, run


# ------------------------------------------------------------------
# Read waveforms, transistors
# ------------------------------------------------------------------
def read_waveforms(top, out):
    chosen = [run for run in runs(top, "read", "read_access") if conditions(run)[0] == "tt"]
    if len(chosen) != 1:
        raise CurveError(f"{len(chosen)} read_access runs at tt under {top / 'read'}, where one is needed")
    run = chosen[0]
    _, vdd, temp = conditions(run)
    if not PATTERN.is_file():
        raise CurveError(f"{PATTERN} is missing: run make stimulus")
    pattern = json.loads(PATTERN.read_text())
    access = figure(figures(run / "post.log"), "t_read_1_ns", run / "post.log")[-1]
    try:
        waves = read_waves(run / "access.txt")
        edge = crossing(waves, "clk", vdd / 2, pattern["labels"]["read_1_after_0"] * 1e-9 - 1e-9, rising=True)
        for node, _ in SIGNALS:
            if node not in waves:
                raise WaveError(f"{run / 'access.txt'} has no {node}")
    except WaveError as error:
        raise CurveError(str(error)) from None

    time = (waves["time"] - edge) * 1e9
    start, end = -1.0, pattern["high_ns"] + 2
    window = (time >= start) & (time <= end)
    figure_, panels = plt.subplots(len(SIGNALS), 1, sharex=True, figsize=SIZE)
    for axis, (node, label) in zip(panels, SIGNALS):
        axis.plot(time[window], waves[node][window], color="tab:blue", linewidth=1.0)
        axis.axvline(0, color="0.6", linestyle=":", linewidth=0.8)
        axis.axvline(access, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_ylim(-0.2 * vdd, 1.2 * vdd)
        axis.set_yticks([0, vdd])
        axis.set_yticklabels(["0", f"{vdd:g}"], fontsize=7)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.grid(True, axis="x", color="0.85", linewidth=0.6)
    panels[0].set_xlim(start, end)
    panels[-1].text(access + 0.1, 0.5 * vdd, f"access {access:.2f} ns", fontsize=8, va="center")
    panels[0].set_title(f"Read of 1 after 0, tt, {vdd:g} V, {temp:g} C, transistors, levels in V", fontsize=10)
    panels[-1].set_xlabel("Time from CLK rising edge (ns)")
    figure_.subplots_adjust(hspace=0.15)
    save(figure_, out / "read_waveforms.png")
    return access, run


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet curves from the curves runs")
    parser.add_argument("runs", type=Path, help="folder of the runs, build/curves")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    arguments = parser.parse_args(argv[1:])
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        access = read_access_vdd(arguments.runs, arguments.out)
        standby = standby_temperature(arguments.runs, arguments.out)
        margin, hold_run = butterfly(arguments.runs, arguments.out)
        read_1, read_run = read_waveforms(arguments.runs, arguments.out)
    except CurveError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    print(f"plots.py: model read access (ns)  {arguments.runs / 'model' / 'spec' / 'model_curve'}")
    print("  corner " + "".join(f"{vdd:>8g} V" for vdd in SUPPLIES))
    for process in CORNERS:
        print(f"  {process:<6} " + "".join(f"{access[(process, vdd)]:>10.3f}" for vdd in SUPPLIES))
    print("plots.py: standby current at ff (uA)")
    print("  temp    macro     idle      parked")
    for temp in TEMPS:
        total, _, states, run = standby[temp]
        shown = "".join(f"{states[state]:<9.4g} " for state, _ in STATES)
        print(f"  {temp:>4g} C  {total:<9.4g} {shown}{run}")
    print(f"plots.py: hold margin {margin:.1f} mV  {hold_run}")
    print(f"plots.py: read of 1 at tt {read_1:.3f} ns  {read_run}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
