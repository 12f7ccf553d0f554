#!/usr/bin/env python3
# ------------------------------------------------------------------
# netlist_to_spice.py: Yosys JSON netlist to a kit-cell subcircuit
# ------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}
LINE_WIDTH = 100


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------
def read_kit_ports(path):
    """Port order of every .subckt in the kit's SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's cell netlist {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path} defines no subcircuit")
    return ports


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
def convert(module, top, kit_ports):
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
    for count, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell.get("type", "")
        if kind not in kit_ports:
            raise NetlistError(f"cell {name} is of type {kind}, which the kit does not define")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in kit_ports[kind]:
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
        extra = set(connections) - set(kit_ports[kind])
        if extra:
            raise NetlistError(f"cell {name} ({kind}) connects pins {', '.join(sorted(extra))} that the kit's cell does not have")
        lines.append(wrap(f"X{count} {' '.join(nodes)} {kind}"))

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
        f"* {top}.spice: {top} on sky130_fd_sc_hd cells, from Yosys",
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
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of sky130_fd_sc_hd cells.")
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
        text = convert(module, top, read_kit_ports(kit))
    except NetlistError as error:
        print(f"netlist_to_spice: error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.spice)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
