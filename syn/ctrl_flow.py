#!/usr/bin/env python3
# ------------------------------------------------------------------
# ctrl_flow.py: controller through the stock OpenROAD flow
# ------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from collections import defaultdict, namedtuple
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
HOOKS         = ROOT / "syn" / "ctrl_flow"
NETLIST       = ROOT / "build" / "syn" / "zapsram8_ctrl.v"
DESIGN        = "zapsram8_ctrl"
PLATFORM      = "sky130hd"
VARIANT       = "base"
LIBERTY_DIR   = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIBERTY  = "sky130_fd_sc_hd__ss_n40C_1v44.lib"
FAST_LIBERTY  = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
PERIOD_NS     = 10.0
NUM_CORES     = 2
TARGET        = "finish"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
FINAL_REPORT  = "6_finish.rpt"
FINAL_NETLIST = "6_final_logic.v"
DRC_METRIC    = "detailedroute__route__drc_errors"
SLACK_METRIC  = re.compile(r"^finish__timing__(setup|hold)__ws(__corner:(\w+))?$")
PLACEHOLDER   = re.compile(r"@([A-Z_]+)@")

# OpenSTA gives a slack of 1e30 where no path is constrained.
NO_PATH = 1e29

# Structural Verilog as Yosys and OpenROAD write it
VERILOG_TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ]+|\d+|\S")
DIRECTIONS    = {"input", "output", "inout"}
NET_KINDS     = {"wire", "tri", "supply0", "supply1"}

Netlist = namedtuple("Netlist", "ports instances")

# Arrival keys of the JSON against the SDC's placeholders
ARRIVALS = {
    ("slow", "done_ns"): "DONE_MAX_NS",
    ("slow", "idle_ns"): "IDLE_MAX_NS",
    ("fast", "done_ns"): "DONE_MIN_NS",
    ("fast", "idle_ns"): "IDLE_MIN_NS",
}


# Transistor corners whose block runs give the arrivals: the macro's slow
# and fast corners, as the flow's slow and fast Liberty stand for them
CORNERS = {"slow": "ss,1.5,-40", "fast": "ff,1.98,85"}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------
# Arrivals
# ------------------------------------------------------------------
def read_arrivals(path):
    """SDC placeholders for done and idle from an arrivals JSON file."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read the arrivals {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    values = {}
    for (corner, key), name in ARRIVALS.items():
        if not isinstance(data, dict) or not isinstance(data.get(corner), dict) or key not in data[corner]:
            raise FlowError(f"{path} has no {corner}.{key}")
        value = data[corner][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {corner}.{key} is not a number: {value!r}")
        if not 0.0 <= value < PERIOD_NS:
            raise FlowError(f"{path}: {corner}.{key} = {value} ns lies outside the {PERIOD_NS} ns period")
        values[name] = f"{float(value):.4f}"
    return values


def core_returns(parameters):
    """done and idle after the rising edge at the controller's pins, from
    one corner's model parameters: (done of a read, done of a write, idle's
    first fall, idle's last rise)."""
    wordline = max(parameters["ctrl_read_ns"] + parameters["replica_wordline_ns"],
                   parameters["ctrl_pre_ns"] + parameters["precharge_replica_ns"])
    bitline = (parameters["c_rbl_replica_ff"] * (parameters["vdd_v"] - parameters["v_detect"])
               / parameters["i_cell_replica_ua"])
    read_done = wordline + bitline + parameters["detector_ns"]
    write_done = parameters["ctrl_write_ns"] + parameters["write_done_ns"]
    idle_fall = min(parameters["ctrl_read_ns"], parameters["ctrl_write_ns"]) + parameters["idle_fall_ns"]
    idle_rise = max(read_done + parameters["ctrl_clear_ns"] + parameters["idle_rise_read_ns"],
                    write_done + parameters["ctrl_write_clear_ns"] + parameters["idle_rise_write_ns"])
    return read_done, write_done, idle_fall, idle_rise


def arrivals_from(slow, fast):
    """The arrivals JSON content: the slow corner's latest and the fast
    corner's earliest change of each net."""
    slow_read, slow_write, _, slow_rise = core_returns(slow)
    fast_read, fast_write, fast_fall, _ = core_returns(fast)
    return {"slow": {"done_ns": round(max(slow_read, slow_write), 4), "idle_ns": round(slow_rise, 4)},
            "fast": {"done_ns": round(min(fast_read, fast_write), 4), "idle_ns": round(fast_fall, 4)}}


def measure_arrivals(work, netlist):
    """Block runs at the slow and fast corners, and the arrivals file."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_parameters
    parameters = {}
    for name, corner in CORNERS.items():
        folder = work / f"arrivals_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        process, vdd, temp = corner.split(",")
        header = folder / "header.spice"
        header.write_text(model_parameters.corner_header(process, float(vdd), float(temp)))
        try:
            parameters[name] = model_parameters.extract(folder, header, netlist, float(vdd))
        except model_parameters.ParameterError as error:
            raise FlowError(f"arrivals at {corner}: {error}") from None
        model_parameters.write_parameters(folder / "parameters.txt", parameters[name], corner)
    path = work / "arrivals.json"
    path.write_text(json.dumps(arrivals_from(parameters["slow"], parameters["fast"]), indent=1) + "\n")
    return path


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------
def fill(template, values):
    text = template.read_text()
    missing = sorted(set(PLACEHOLDER.findall(text)) - set(values))
    if missing:
        raise FlowError(f"{template.name} has no value for {', '.join(missing)}")
    return PLACEHOLDER.sub(lambda match: values[match.group(1)], text)


def write_run(work, arrivals):
    """Writes the SDC and the design configuration; returns the configuration."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    if not NETLIST.is_file():
        raise FlowError(f"no synthesised netlist {NETLIST}: run make controller")
    libraries = {}
    for name, liberty in (("SLOW_LIB", SLOW_LIBERTY), ("FAST_LIB", FAST_LIBERTY)):
        path = Path(pdk_root) / LIBERTY_DIR / liberty
        if not path.is_file():
            raise FlowError(f"no Liberty {path}")
        libraries[name] = str(path)
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / "constraint.sdc"
    config = work / "config.mk"
    sdc.write_text(fill(HOOKS / "constraint.sdc.in", arrivals))
    config.write_text(fill(HOOKS / "config.mk.in", {
        "NETLIST": str(NETLIST),
        "SDC":     str(sdc),
        "HOOKS":   str(HOOKS),
        **libraries,
    }))
    return config


def stage_folders(work):
    return {kind: work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "objects", "reports", "results")}


# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------
def run_flow(work, config):
    """Runs the stock flow from the synthesised netlist to the final report."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")

    # Stale results would let make skip stages, so each run starts empty.
    for folder in stage_folders(work).values():
        shutil.rmtree(folder, ignore_errors=True)

    # Yosys's abc can hang on a long TMPDIR where TERM is unset or dumb.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
               f"NUM_CORES={NUM_CORES}", TARGET]
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(command, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {log}")


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def read_metrics(path):
    """The flat metrics dictionary of one of the flow's JSON files."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}")
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics")
    return data


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where} is not a number: {value!r}")
    figure = float(value)
    if not math.isfinite(figure) or abs(figure) >= NO_PATH:
        raise FlowError(f"{where} has no timed path: {value!r}")
    return figure


def route_violations(metrics, where=ROUTE_METRICS):
    """Violations left by detailed routing."""
    if DRC_METRIC not in metrics:
        raise FlowError(f"{where} has no {DRC_METRIC}")
    figure = number(metrics[DRC_METRIC], f"{where}: {DRC_METRIC}")
    if figure < 0 or figure != int(figure):
        raise FlowError(f"{where}: {DRC_METRIC} is not a count: {metrics[DRC_METRIC]!r}")
    return int(figure)


def worst_slacks(metrics, where=FINAL_METRICS):
    """Worst setup and hold slack over every corner of the final report."""
    found = {"setup": [], "hold": []}
    corners = {"setup": set(), "hold": set()}
    for key, value in metrics.items():
        match = SLACK_METRIC.match(key)
        if not match:
            continue
        check, corner = match.group(1), match.group(3)
        found[check].append(number(value, f"{where}: {key}"))
        if corner:
            corners[check].add(corner)
    for check in found:
        if not found[check]:
            raise FlowError(f"{where} has no {check} slack")
        absent = {"slow", "fast"} - corners[check]
        if corners[check] and absent:
            raise FlowError(f"{where} has no {check} slack at the {' and '.join(sorted(absent))} corner")
    return min(found["setup"]), min(found["hold"])


def figures(work, netlist=None):
    """The flow's figures, and the change from the synthesised netlist."""
    folders = stage_folders(work)
    report = folders["reports"] / FINAL_REPORT
    if not report.is_file():
        raise FlowError(f"no final report {report}")
    route = folders["logs"] / ROUTE_METRICS
    final = folders["logs"] / FINAL_METRICS
    violations = route_violations(read_metrics(route), route)
    setup, hold = worst_slacks(read_metrics(final), final)
    synthesised = read_netlist(NETLIST if netlist is None else netlist)
    changes = netlist_changes(synthesised, read_netlist(folders["results"] / FINAL_NETLIST))
    return violations, setup, hold, changes


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------
def read_netlist(path, top=DESIGN):
    """Port bits and instances of module TOP in a structural Verilog
    netlist; each instance is its cell and a net for each connected pin."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the netlist {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FlowError(f"the netlist {path} is not text")
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    modules = {}
    module = module_name = None
    for statement in statements(VERILOG_TOKEN.findall(text), path):
        keyword = statement[0]
        if keyword == "module":
            module_name = identifier(statement[1])
            module = modules[module_name] = {"ports": [], "instances": {}, "aliases": []}
        elif keyword == "endmodule":
            module = None
        elif module is None:
            raise FlowError(f"{path}: '{' '.join(statement)}' lies outside a module")
        elif keyword in DIRECTIONS:
            module["ports"].extend(declared_bits(statement[1:-1], path))
        elif keyword in NET_KINDS:
            continue
        elif keyword == "assign":
            module["aliases"].append(assignment(statement, path))
        else:
            instance_name, pins = instance(statement, path)
            if instance_name in module["instances"]:
                raise FlowError(f"{path}: instance {instance_name} is declared twice")
            module["instances"][instance_name] = (keyword, pins)
    if module is not None:
        raise FlowError(f"{path} ends inside module {module_name}")
    if top not in modules:
        raise FlowError(f"{path} has no module {top}")

    # Nets joined by assign statements take one name.
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for left, right in modules[top]["aliases"]:
        joined[root(left)] = root(right)
    instances = {name: (cell, {pin: root(net) for pin, net in pins.items() if net is not None})
                 for name, (cell, pins) in modules[top]["instances"].items()}
    return Netlist({port: root(port) for port in modules[top]["ports"]}, instances)


def statements(tokens, path):
    current = []
    for token in tokens:
        if token == "endmodule" and not current:
            yield [token]
            continue
        current.append(token)
        if token == ";":
            yield current
            current = []
    if current:
        raise FlowError(f"{path} ends inside a statement: '{' '.join(current[:8])}'")


def identifier(token):
    return token[1:] if token.startswith("\\") else token


def reference(tokens, path):
    """A net from a connection's tokens: a name, a bit of one, a
    constant, or None where the pin is left open."""
    if not tokens:
        return None
    if len(tokens) == 1 and "'" in tokens[0]:
        return "'" + tokens[0].split("'")[1][1:].lower()
    if len(tokens) == 1:
        return identifier(tokens[0])
    if len(tokens) == 4 and tokens[1] == "[" and tokens[2].isdigit() and tokens[3] == "]":
        return f"{identifier(tokens[0])}[{tokens[2]}]"
    raise FlowError(f"{path}: cannot read the connection '{' '.join(tokens)}'")


def declared_bits(tokens, path):
    tokens = [token for token in tokens if token not in NET_KINDS and token != "reg"]
    bits = []
    if tokens[:1] == ["["]:
        if len(tokens) < 5 or tokens[2] != ":" or tokens[4] != "]" or not (tokens[1].isdigit() and tokens[3].isdigit()):
            raise FlowError(f"{path}: cannot read the range of '{' '.join(tokens)}'")
        first, last = int(tokens[1]), int(tokens[3])
        step = 1 if last >= first else -1
        indices = range(first, last + step, step)
        tokens = tokens[5:]
    else:
        indices = None
    names = [identifier(token) for token in tokens if token != ","]
    if not names or any(len(name) == 1 and not name.isalpha() for name in names):
        raise FlowError(f"{path}: cannot read the declaration of '{' '.join(tokens)}'")
    for name in names:
        bits.extend([name] if indices is None else [f"{name}[{index}]" for index in indices])
    return bits


def assignment(statement, path):
    if "=" not in statement:
        raise FlowError(f"{path}: cannot read '{' '.join(statement)}'")
    split = statement.index("=")
    left, right = reference(statement[1:split], path), reference(statement[split + 1:-1], path)
    if left is None or right is None:
        raise FlowError(f"{path}: cannot read '{' '.join(statement)}'")
    return left, right


def instance(statement, path):
    """The name and pin connections of one cell instance."""
    text = " ".join(statement)
    if len(statement) < 5 or statement[2] != "(" or statement[-2] != ")":
        raise FlowError(f"{path}: cannot read '{text}'")
    pins = {}
    body = statement[3:-2]
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or position + 2 >= len(body) or body[position + 2] != "(":
            raise FlowError(f"{path}: cannot read the connections of '{text}'")
        pin = identifier(body[position + 1])
        end = position + 3
        depth = 1
        while end < len(body) and depth:
            depth += {"(": 1, ")": -1}.get(body[end], 0)
            end += 1
        if depth:
            raise FlowError(f"{path}: cannot read the connections of '{text}'")
        if pin in pins:
            raise FlowError(f"{path}: pin {pin} of {identifier(statement[1])} is connected twice")
        pins[pin] = reference(body[position + 3:end - 1], path)
        position = end
    return identifier(statement[1]), pins


def netlist_changes(synthesised, final):
    """Instances added, removed or changed between two netlists. An
    instance has changed where its cell differs or where any of its pins
    sits on a net whose pins and ports differ, so that a buffer counts
    with every instance that it moves to a new net."""
    def signatures(netlist):
        members = defaultdict(set)
        for port, net in netlist.ports.items():
            members[net].add((None, port))
        for name, (cell, pins) in netlist.instances.items():
            for pin, net in pins.items():
                members[net].add((name, pin))

        def identity(net):
            return ("constant", net) if net.startswith("'") else frozenset(members[net])

        return {name: (cell, {pin: identity(net) for pin, net in pins.items()})
                for name, (cell, pins) in netlist.instances.items()}

    before, after = signatures(synthesised), signatures(final)
    return sum(1 for name in before.keys() | after.keys() if before.get(name) != after.get(name))


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the controller through the stock OpenROAD flow.")
    parser.add_argument("--arrivals", help="JSON of done and idle arrivals; default: measured on transistors")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="block netlists for the arrivals")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    arguments = parser.parse_args(argv)

    if not arguments.work:
        print("ctrl_flow: no run folder: give --work, or run under signoff", file=sys.stderr)
        return 1
    work = Path(arguments.work).resolve()
    started = time.monotonic()
    try:
        if arguments.arrivals:
            arrivals = Path(arguments.arrivals)
        elif arguments.netlist and Path(arguments.netlist).is_file():
            arrivals = measure_arrivals(work, Path(arguments.netlist).resolve())
        else:
            raise FlowError("no arrivals: give --arrivals or the block netlists")
        config = write_run(work, read_arrivals(arrivals))
        run_flow(work, config)
        violations, setup, hold, changes = figures(work)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"netlist_changes = {changes}")
    for corner, values in json.loads(arrivals.read_text()).items():
        print(f"{corner}_done_arrival_ns = {values['done_ns']:.4f}")
        print(f"{corner}_idle_arrival_ns = {values['idle_ns']:.4f}")
    print(f"ctrl_flow: {time.monotonic() - started:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
