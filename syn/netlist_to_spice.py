#!/usr/bin/env python3
# ------------------------------------------------------------------
# netlist_to_spice.py: Yosys JSON netlist to flat kit-cell transistors
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

KIT_SPICE        = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS      = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS        = {"0": "VSS", "1": "VDD"}
LINE_WIDTH       = 100
JUNCTION_LENGTH  = 0.29
JUNCTION_KEYS    = ("ad", "as", "pd", "ps")
TRANSISTOR_MODEL = re.compile(r"sky130_fd_pr__(special_)?[np]fet_", re.IGNORECASE)
NUMBER           = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALES           = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                    "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

KitCell    = namedtuple("KitCell", "name ports elements")
Transistor = namedtuple("Transistor", "name terminals model width length others")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------
def read_kit(path):
    """Ports and element lines of every .subckt in the kit's SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell netlist {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise NetlistError(f"the kit's cell netlist {path} is not text")
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{path} line {number} continues no statement")
            statements[-1][1].extend(line[1:].split())
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append((number, line.split()))

    cells = {}
    current = None
    for number, words in statements:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{path} line {number}: .subckt inside subcircuit {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{path} line {number}: .subckt names no subcircuit")
            current = KitCell(words[1], [word for word in words[2:] if "=" not in word], [])
            cells[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path} line {number}: .ends outside a subcircuit")
            current = None
        elif current is not None:
            current.elements.append((number, words))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if not cells:
        raise NetlistError(f"{path} defines no subcircuit")
    return cells


def read_transistors(cell, path):
    """The cell's elements as transistors, each terminal a pin or a local net."""
    pins = {port.upper(): port for port in cell.ports}
    owners = {}
    transistors = []
    for number, words in cell.elements:
        where = f"{path} line {number} (cell {cell.name})"
        name = words[0]
        positional = [word for word in words if "=" not in word]
        model = positional[-1] if len(positional) > 1 else ""
        if not name.upper().startswith("X") or not TRANSISTOR_MODEL.match(model):
            raise NetlistError(f"{where}: '{' '.join(words)}' is not a kit transistor, so the cell cannot be written flat")
        if len(positional) != 6:
            raise NetlistError(f"{where}: transistor {name} has {len(positional) - 2} terminals instead of 4")

        values = {}
        keys = set()
        others = []
        for word in words[len(positional):]:
            key, _, value = word.partition("=")
            key = key.lower()
            if "=" not in word or not key or not value:
                raise NetlistError(f"{where}: cannot read '{word}' of transistor {name}")
            if key in keys:
                raise NetlistError(f"{where}: transistor {name} sets {key} twice")
            keys.add(key)
            if key in ("w", "l"):
                values[key] = spice_number(value, f"{where}: {key} of transistor {name}")
                if values[key] <= 0:
                    raise NetlistError(f"{where}: transistor {name} has {key}={value}, which is not positive")
            elif key in JUNCTION_KEYS:
                raise NetlistError(f"{where}: transistor {name} already carries {key}=")
            elif key == "nf" and spice_number(value, f"{where}: nf of transistor {name}") != 1:
                raise NetlistError(f"{where}: transistor {name} has nf={value}, and the junction rule holds for nf = 1 only")
            else:
                others.append(word)
        for key in ("w", "l"):
            if key not in values:
                raise NetlistError(f"{where}: transistor {name} has no {key}=")

        terminals = []
        for node in positional[1:5]:
            if node.upper() in pins:
                terminals.append(("pin", pins[node.upper()]))
                continue
            # Drop the '#' that Magic puts on internal nets (a_560_425#),
            # because not every simulator takes it in a node name.
            clean = spice_name(node.rstrip("#"))
            owner = owners.setdefault(clean.upper(), node)
            if owner != node:
                raise NetlistError(f"{where}: nets {owner} and {node} both become {clean}")
            if clean.upper() in pins:
                raise NetlistError(f"{where}: net {node} becomes {clean}, which is a pin of the cell")
            terminals.append(("net", clean))
        transistors.append(Transistor(name, terminals, model, values["w"], values["l"], others))
    return transistors


def spice_number(text, what):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{what} is '{text}', which is not a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def decimal(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


# ------------------------------------------------------------------
# Yosys netlist
# ------------------------------------------------------------------
def read_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} holds no Yosys modules")
    if top is None:
        tops = [name for name, module in modules.items() if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"{path}: name the top module with --top (found {', '.join(sorted(modules))})")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return top, module


def port_names(module):
    """SPICE names of the module's port bits, in declaration order, lowest index first."""
    names = []
    for name, port in module["ports"].items():
        bits = port.get("bits")
        if port.get("direction") not in ("input", "output") or not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {name} has no direction or no bits")
        base = spice_name(name).upper()
        if len(bits) == 1:
            names.append((base, bits[0]))
            continue
        offset = port.get("offset", 0)
        upto = port.get("upto", 0)
        for index, bit in enumerate(bits):
            number = offset + (len(bits) - 1 - index if upto else index)
            names.append((f"{base}{number}", bit))
    return names


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------
def convert(module, top, kit, kit_path):
    nets = {}
    header = []
    for name, bit in port_names(module):
        if isinstance(bit, str):
            raise NetlistError(f"port {name} is tied to the constant {bit}, which a subcircuit port cannot be")
        if bit in nets:
            raise NetlistError(f"ports {nets[bit]} and {name} share one net; buffer one of them in synthesis")
        nets[bit] = name
        header.append(name)
    if {"VDD", "VSS"} & set(header):
        raise NetlistError("a signal port is named VDD or VSS")
    inputs = {bit for name, port in module["ports"].items() if port["direction"] == "input" for bit in port["bits"]}

    used = set(header) | {"VDD", "VSS"}
    for name, netname in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = netname.get("bits", [])
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in nets:
                candidate = spice_name(name) + (f"_{index}" if len(bits) > 1 else "")
                if netname.get("hide_name", 0) or candidate.upper() in {item.upper() for item in used}:
                    candidate = f"net{bit}"
                nets[bit] = candidate
                used.add(candidate)

    def net(bit, where):
        if isinstance(bit, str):
            if bit in CONSTANTS:
                return CONSTANTS[bit]
            raise NetlistError(f"{where} is connected to '{bit}'")
        if bit not in nets:
            nets[bit] = f"net{bit}"
        return nets[bit]

    drivers = {bit: "an input port" for bit in inputs}
    loads = []
    lines = []
    transistors = {}
    local_nets = set()
    for count, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type", "")
        if kind not in kit:
            raise NetlistError(f"cell {name} is of type {kind}, which the kit does not define")
        ports = kit[kind].ports
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in ports:
            where = f"pin {pin} of cell {name} ({kind})"
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise NetlistError(f"{where} is a supply pin but carries a signal")
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"{where} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"{where} has {len(bits)} bits")
            bit = bits[0]
            nodes.append(net(bit, where))
            if directions.get(pin) == "output":
                if isinstance(bit, str):
                    raise NetlistError(f"{where} drives the constant {bit}")
                if bit in drivers:
                    raise NetlistError(f"{where} and {drivers[bit]} drive one net")
                drivers[bit] = where
            elif isinstance(bit, int):
                loads.append((bit, where))
        extra = set(connections) - set(ports)
        if extra:
            raise NetlistError(f"cell {name} ({kind}) connects pins {', '.join(sorted(extra))} that the kit's cell does not have")

        # Cell expansion
        if kind not in transistors:
            transistors[kind] = read_transistors(kit[kind], kit_path)
        pins = dict(zip(ports, nodes))
        prefix = f"X{count}_"
        lines.append(f"* X{count} {kind} {name}")
        for transistor in transistors[kind]:
            terminals = []
            for role, node in transistor.terminals:
                if role == "pin":
                    terminals.append(pins[node])
                else:
                    terminals.append(prefix + node)
                    local_nets.add(prefix + node)
            width = transistor.width
            area = decimal(width * JUNCTION_LENGTH)
            perimeter = decimal(2 * (width + JUNCTION_LENGTH))
            lines.append(" ".join([
                prefix + transistor.name[1:], *terminals, transistor.model,
                f"w={decimal(width)} l={decimal(transistor.length)}",
                f"ad={area} as={area} pd={perimeter} ps={perimeter}", *transistor.others]))

    clashes = {item.upper() for item in local_nets} & {item.upper() for item in nets.values()}
    if clashes:
        raise NetlistError(f"nets {', '.join(sorted(clashes))} of the synthesised netlist clash with the names of cell-internal nets")
    for bit, where in loads:
        if bit not in drivers:
            raise NetlistError(f"{where} is on net {nets[bit]}, which nothing drives")
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            for bit in port["bits"]:
                if bit not in drivers:
                    raise NetlistError(f"output {nets[bit]} is not driven")

    return "\n".join([
        "* ------------------------------------------------------------------",
        f"* {top}.spice: {top} flat on sky130_fd_sc_hd transistors, from Yosys",
        "* ------------------------------------------------------------------",
        wrap(f".subckt {top} {' '.join(header)} VDD VSS"),
        *lines,
        f".ends {top}",
        "",
    ])


def wrap(line):
    words, lines, current = line.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a flat SPICE subcircuit of sky130_fd_sc_hd transistors.")
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--kit", help="the kit's cell netlist (default: $PDK_ROOT/" + KIT_SPICE + ")")
    arguments = parser.parse_args(argv)

    try:
        kit = arguments.kit
        if kit is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and --kit is not given")
            kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        top, module = read_module(arguments.json, arguments.top)
        text = convert(module, top, read_kit(kit), kit)
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.spice)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
