#!/usr/bin/env python3
# ------------------------------------------------------------------
# gen_column_schematics.py: types out the column-side xschem schematics
# ------------------------------------------------------------------
"""Writes the precharge, sense and write-driver schematics, with their
device sizes and size notes from column_sizes.json beside this script."""
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent / "xschem"
S = json.loads((HERE / "column_sizes.json").read_text())

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def fmt(x):
    return f"{x:g}"


class Sheet:
    def __init__(self, name, title):
        self.lines = [HEADER.rstrip("\n")]
        self.lines.append(f"T {{{name}: {title}}} 0 -560 0 0 0.5 0.5 {{}}")
        self.lines.append("T {Written by scripts/gen_column_schematics.py; edit the script or its sizes, not this file} "
                          "0 -540 0 0 0.25 0.25 {}")
        self.note_y = -520
        self.label = 0
        self.pins = 0

    def note(self, text):
        self.lines.append(f"T {{{text}}} 0 {self.note_y} 0 0 0.25 0.25 {{}}")
        self.note_y += 20

    def port(self, kind, name, y):
        self.pins += 1
        self.lines.append(f"C {{devices/{kind}.sym}} 0 {y} 0 0 {{name=p{self.pins} lab={name}}}")

    def lab(self, x, y, flip, net):
        self.label += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} "
                          f"{{name=l{self.label} sig_type=std_logic lab={net}}}")

    def title(self, text, x, y):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def fet(self, x, y, name, model, w, l, d, g, s, b):
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={fmt(w)} L={fmt(l)} nf=1 mult=1 model={model} spiceprefix=X}}")
        if model.startswith("pfet"):
            top, bottom = s, d
        else:
            top, bottom = d, s
        self.lab(x + 20, y - 30, 1, top)
        self.lab(x - 20, y, 0, g)
        self.lab(x + 20, y + 30, 1, bottom)
        self.lab(x + 20, y, 1, b)

    def text(self):
        return "\n".join(self.lines) + "\n"


def layout(sheet, groups, x0=260, y0=-300, dx=260, dy=140, band=320):
    """groups: list of (title, [rows of fets]); each fet a tuple for Sheet.fet without x, y."""
    y = y0
    for title, rows in groups:
        sheet.title(title, x0 - 40, y - 100)
        for r, row in enumerate(rows):
            for c, f in enumerate(row):
                sheet.fet(x0 + c * dx, y + r * dy, *f)
        y += band + (len(rows) - 1) * dy


def P(name, w, l, d, g, s, model="pfet_01v8_hvt"):
    return (name, model, w, l, d, g, s, "VDD")


def N(name, w, l, d, g, s, model="nfet_01v8"):
    return (name, model, w, l, d, g, s, "VSS")




def precharge():
    s = Sheet("zapsram8_precharge", "read bitline precharge and park")
    for n in S["precharge_notes"]:
        s.note(n)
    for i, (kind, name) in enumerate([("ipin", "PRE_N"), ("ipin", "PARK"), ("iopin", "RBL"),
                                      ("iopin", "VDD"), ("iopin", "VSS")]):
        s.port(kind, name, -300 + 20 * i)
    layout(s, [
        ("precharge and park", [[
            P("M1", S["pre_w"], 0.15, "RBL", "PRE_N", "VDD"),
            N("M2", S["park_w"], 0.15, "RBL", "PARK", "VSS"),
        ]]),
    ])
    return s


def sense():
    s = Sheet("zapsram8_sense", "skewed inverter and falling-edge output register")
    for n in S["sense_notes"]:
        s.note(n)
    for i, (kind, name) in enumerate([("ipin", "RBL"), ("ipin", "SAE"), ("opin", "Q"),
                                      ("iopin", "VDD"), ("iopin", "VSS")]):
        s.port(kind, name, -300 + 20 * i)
    wp, wn = S["logic_wp"], S["logic_wn"]
    layout(s, [
        ("skewed inverter", [[
            P("M1", S["skew_wp"], S["skew_lp"], "SO", "RBL", "VDD", model="pfet_01v8_lvt"),
            N("M2", S["skew_wn"], S["skew_ln"], "SO", "RBL", "VSS"),
        ]]),
        ("sense enable inverters", [[
            P("M3", S["sae_wp"], 0.15, "SAE_B", "SAE", "VDD"),
            N("M4", S["sae_wn"], 0.15, "SAE_B", "SAE", "VSS"),
            P("M5", wp, 0.15, "SAE_D", "SAE_B", "VDD"),
            N("M6", wn, 0.15, "SAE_D", "SAE_B", "VSS"),
        ]]),
        ("master, transparent while SAE is high", [[
            P("M7", wp, 0.15, "MASTER_IN_P", "SO", "VDD"),
            P("M8", wp, 0.15, "MASTER_B", "SAE_B", "MASTER_IN_P"),
            N("M9", wn, 0.15, "MASTER_B", "SAE_D", "MASTER_IN_N"),
            N("M10", wn, 0.15, "MASTER_IN_N", "SO", "VSS"),
            P("M11", wp, 0.15, "MASTER", "MASTER_B", "VDD"),
            N("M12", wn, 0.15, "MASTER", "MASTER_B", "VSS"),
        ], [
            P("M13", wp, 0.15, "MASTER_HOLD_P", "MASTER", "VDD"),
            P("M14", wp, 0.15, "MASTER_B", "SAE_D", "MASTER_HOLD_P"),
            N("M15", wn, 0.15, "MASTER_B", "SAE_B", "MASTER_HOLD_N"),
            N("M16", wn, 0.15, "MASTER_HOLD_N", "MASTER", "VSS"),
        ]]),
        ("slave, transparent while SAE is low", [[
            P("M17", S["slave_wp"], 0.15, "SLAVE_IN_P", "MASTER", "VDD"),
            P("M18", S["slave_wp"], 0.15, "SLAVE_B", "SAE", "SLAVE_IN_P"),
            N("M19", S["slave_wn"], 0.15, "SLAVE_B", "SAE_B", "SLAVE_IN_N"),
            N("M20", S["slave_wn"], 0.15, "SLAVE_IN_N", "MASTER", "VSS"),
            P("M21", wp, 0.15, "SLAVE", "SLAVE_B", "VDD"),
            N("M22", wn, 0.15, "SLAVE", "SLAVE_B", "VSS"),
        ], [
            P("M23", wp, 0.15, "SLAVE_HOLD_P", "SLAVE", "VDD"),
            P("M24", wp, 0.15, "SLAVE_B", "SAE_B", "SLAVE_HOLD_P"),
            N("M25", wn, 0.15, "SLAVE_B", "SAE", "SLAVE_HOLD_N"),
            N("M26", wn, 0.15, "SLAVE_HOLD_N", "SLAVE", "VSS"),
        ]]),
        ("Q buffer", [[
            P("M27", S["q_wp"], 0.15, "Q", "SLAVE_B", "VDD"),
            N("M28", S["q_wn"], 0.15, "Q", "SLAVE_B", "VSS"),
        ]]),
    ])
    return s


def write_driver():
    s = Sheet("zapsram8_write_driver", "data latch and differential write bitline driver")
    for n in S["write_notes"]:
        s.note(n)
    for i, (kind, name) in enumerate([("ipin", "D"), ("ipin", "WDE"), ("opin", "WBL"), ("opin", "WBLB"),
                                      ("iopin", "VDD"), ("iopin", "VSS")]):
        s.port(kind, name, -300 + 20 * i)
    wp, wn = S["logic_wp"], S["logic_wn"]
    np_, nn = S["nand_wp"], S["nand_wn"]
    dp, dn = S["drive_wp"], S["drive_wn"]
    layout(s, [
        ("write enable inverter", [[
            P("M1", wp, 0.15, "WDE_B", "WDE", "VDD"),
            N("M2", wn, 0.15, "WDE_B", "WDE", "VSS"),
        ]]),
        ("data latch, transparent while WDE is low", [[
            P("M3", wp, 0.15, "LATCH_IN_P", "D", "VDD"),
            P("M4", wp, 0.15, "DATA_B", "WDE", "LATCH_IN_P"),
            N("M5", wn, 0.15, "DATA_B", "WDE_B", "LATCH_IN_N"),
            N("M6", wn, 0.15, "LATCH_IN_N", "D", "VSS"),
            P("M7", wp, 0.15, "DATA", "DATA_B", "VDD"),
            N("M8", wn, 0.15, "DATA", "DATA_B", "VSS"),
        ], [
            P("M9", wp, 0.15, "LATCH_HOLD_P", "DATA", "VDD"),
            P("M10", wp, 0.15, "DATA_B", "WDE_B", "LATCH_HOLD_P"),
            N("M11", wn, 0.15, "DATA_B", "WDE", "LATCH_HOLD_N"),
            N("M12", wn, 0.15, "LATCH_HOLD_N", "DATA", "VSS"),
        ]]),
        ("WBL gate and driver", [[
            P("M13", np_, 0.15, "WBL_DRIVE_B", "WDE", "VDD"),
            P("M14", np_, 0.15, "WBL_DRIVE_B", "DATA", "VDD"),
            N("M15", nn, 0.15, "WBL_DRIVE_B", "DATA", "WBL_STACK"),
            N("M16", nn, 0.15, "WBL_STACK", "WDE", "VSS"),
            P("M17", dp, 0.15, "WBL", "WBL_DRIVE_B", "VDD"),
            N("M18", dn, 0.15, "WBL", "WBL_DRIVE_B", "VSS"),
        ]]),
        ("WBLB gate and driver", [[
            P("M19", np_, 0.15, "WBLB_DRIVE_B", "WDE", "VDD"),
            P("M20", np_, 0.15, "WBLB_DRIVE_B", "DATA_B", "VDD"),
            N("M21", nn, 0.15, "WBLB_DRIVE_B", "DATA_B", "WBLB_STACK"),
            N("M22", nn, 0.15, "WBLB_STACK", "WDE", "VSS"),
            P("M23", dp, 0.15, "WBLB", "WBLB_DRIVE_B", "VDD"),
            N("M24", dn, 0.15, "WBLB", "WBLB_DRIVE_B", "VSS"),
        ]]),
    ])
    return s


if __name__ == "__main__":
    for name, build in [("zapsram8_precharge", precharge), ("zapsram8_sense", sense),
                        ("zapsram8_write_driver", write_driver)]:
        (OUT / f"{name}.sch").write_text(build().text())
