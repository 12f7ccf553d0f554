#!/usr/bin/env python3
# ------------------------------------------------------------------
# gen_core.py: types out the regular netlists of the core
# ------------------------------------------------------------------
"""Writes the array, row slice, column slice and core netlists.

Each is regular, so it is typed out here rather than drawn. The array
and the slices carry no wire loads, because the macro simulates their
extracted layouts; estimated loads stay on the control spines that run
through the corner, which is not drawn yet.
"""

import argparse
import sys
from pathlib import Path

ROWS    = 16
COLUMNS = 16
SPINE_WIRE_FF    = 15


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


def wrap(words, indent="+ ", width=100):
    """SPICE continuation lines of at most width characters."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent.rstrip()
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def banner(name, description):
    rule = "* " + "-" * 66
    return f"{rule}\n* {name}: {description}\n{rule}\n* Written by scripts/gen_core.py; edit the script, not this file.\n"


# ------------------------------------------------------------------
# Array
# ------------------------------------------------------------------
def cell(name, wwl, rwl, wbl, wblb, rbl, q, qb):
    return f"x{name} {wwl} {rwl} {wbl} {wblb} {rbl} {q} {qb} VDD VSS zapsram8_bitcell"


def array():
    ports = (bus("WWL", ROWS) + bus("RWL", ROWS) + bus("WBL", COLUMNS) + bus("WBLB", COLUMNS)
             + bus("RBL", COLUMNS) + ["RWL_R", "WBL_R", "WBLB_R", "RBL_R", "PRE_N", "PARK", "VDD", "VDD_PRE", "VSS"])
    lines = [banner("zapsram8_array.spice", "16 x 16 bitcells, replica row and column, precharge row"),
             wrap([".subckt", "zapsram8_array"] + ports), ""]

    lines.append("* precharge row, the replica column's last")
    for column in range(COLUMNS):
        lines.append(f"xpre{column} PRE_N PARK RBL{column} VDD_PRE VSS zapsram8_precharge")
    lines.append("xpre_r PRE_N PARK RBL_R VDD_PRE VSS zapsram8_precharge")
    lines.append("")

    lines.append("* bitcells, row 0 nearest the wordline drivers and row 15 farthest from the sense stages")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(cell(f"r{row}c{column}", f"WWL{row}", f"RWL{row}", f"WBL{column}", f"WBLB{column}",
                              f"RBL{column}", f"q{row}_{column}", f"qb{row}_{column}"))
    lines.append("")

    # Replica cells are bitcells with their storage tied. The dummies store
    # 0, so they load their lines without discharging them, and the replica
    # row's write wordline is tied low.
    lines.append("* replica column, dummies on the data rows")
    for row in range(ROWS):
        lines.append(cell(f"r{row}c_r", f"WWL{row}", f"RWL{row}", "WBL_R", "WBLB_R", "RBL_R", "VSS", "VDD"))
    lines.append("")
    lines.append("* replica row, dummies on the data columns and the active replica cell at its far end")
    for column in range(COLUMNS):
        lines.append(cell(f"r_rc{column}", "VSS", "RWL_R", f"WBL{column}", f"WBLB{column}", f"RBL{column}", "VSS", "VDD"))
    lines.append(cell("r_rc_r", "VSS", "RWL_R", "WBL_R", "WBLB_R", "RBL_R", "VDD", "VSS"))
    lines.append("")

    lines.append(".ends zapsram8_array")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Row and column slices
# ------------------------------------------------------------------
def rows():
    """Sixteen row slices. Row r takes predecoded line r % 4 of the low
    address pair and r // 4 of the high pair."""
    ports = bus("PL_N", 4) + bus("PH_N", 4) + ["RWL_EN", "WWL_EN"] + bus("RWL", ROWS) + bus("WWL", ROWS) + ["VDD", "VSS"]
    lines = [banner("zapsram8_rows.spice", "sixteen row slices beside the array"),
             wrap([".subckt", "zapsram8_rows"] + ports), ""]
    for row in range(ROWS):
        lines.append(f"xrow{row} PL_N{row % 4} PH_N{row // 4} RWL_EN WWL_EN RWL{row} WWL{row} VDD VSS zapsram8_row")
    lines.append(".ends zapsram8_rows")
    return "\n".join(lines) + "\n"


def columns():
    """Sixteen data column slices and the replica column's slice, which
    holds the replica detector in place of a sense stage."""
    ports = (bus("RBL", COLUMNS) + ["RBL_R"] + bus("WBL", COLUMNS) + bus("WBLB", COLUMNS) + ["WBL_R", "WBLB_R"]
             + bus("D", COLUMNS) + bus("Q", COLUMNS) + ["SAE", "WDE", "DETECT", "VDD", "VSS"])
    lines = [banner("zapsram8_columns.spice", "sixteen column slices and the replica slice"),
             wrap([".subckt", "zapsram8_columns"] + ports), ""]
    for column in range(COLUMNS):
        lines.append(f"xsense{column} RBL{column} SAE Q{column} VDD VSS zapsram8_sense")
        lines.append(f"xwrite{column} D{column} WDE WBL{column} WBLB{column} VDD VSS zapsram8_write_driver")
    lines.append("xdetect RBL_R DETECT VDD VSS zapsram8_replica_sense")
    lines.append("xwrite_r VSS WDE WBL_R WBLB_R VDD VSS zapsram8_write_driver")
    lines.append(".ends zapsram8_columns")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------
def core():
    control = ["PRE_N", "PARK", "RWL_EN", "SAE", "WWL_EN", "WDE"] + bus("ADDR", 4)
    supplies = ["VDD_CELL", "VDD_PRE", "VDD_ROW", "VDD_COL", "VDD_CTRL", "VSS"]
    ports = control + bus("D", COLUMNS) + bus("Q", COLUMNS) + ["DONE", "IDLE"] + supplies
    lines = [banner("zapsram8_core.spice", "transistor-level core of the macro"),
             wrap([".subckt", "zapsram8_core"] + ports), ""]

    lines.append("* control buffers, interlocks, read done and write replica delay")
    spines = ["pre_n_i", "park_i", "rwl_en_i", "sae_i", "wwl_en_i", "wde_i"] + bus("a", 4)
    lines.append(wrap(["xcontrol"] + control + ["detect", "wblb_r"] + spines
                      + ["rwl_r", "DONE", "IDLE", "VDD_CTRL", "VSS", "zapsram8_core_ctrl"]))
    lines.append("")

    lines.append("* The slices carry rwl_en_i, wwl_en_i, sae_i, wde_i and detect. Precharge and")
    lines.append("* park climb to the precharge row and the address stays in the corner, which")
    lines.append("* is not drawn yet, so those keep their estimated loads.")
    for spine in ["pre_n_i", "park_i"] + bus("a", 4):
        lines.append(f"c{spine} {spine} VSS {SPINE_WIRE_FF}f")
    lines.append("")

    lines.append("* predecoders in the corner and the row slices")
    lines.append(wrap(["xpredecoder"] + bus("a", 4) + bus("pl_n", 4) + bus("ph_n", 4)
                      + ["VDD_ROW", "VSS", "zapsram8_predecoder"]))
    lines.append(wrap(["xrows"] + bus("pl_n", 4) + bus("ph_n", 4) + ["rwl_en_i", "wwl_en_i"]
                      + bus("rwl", ROWS) + bus("wwl", ROWS) + ["VDD_ROW", "VSS", "zapsram8_rows"]))
    lines.append("")

    lines.append("* array with its replica row and column and its precharge row")
    lines.append(wrap(["xarray"] + bus("wwl", ROWS) + bus("rwl", ROWS) + bus("wbl", COLUMNS) + bus("wblb", COLUMNS)
                      + bus("rbl", COLUMNS) + ["rwl_r", "wbl_r", "wblb_r", "rbl_r", "pre_n_i", "park_i",
                                               "VDD_CELL", "VDD_PRE", "VSS", "zapsram8_array"]))
    lines.append("")

    lines.append("* column slices, the replica column's with the replica sense")
    lines.append(wrap(["xcolumns"] + bus("rbl", COLUMNS) + ["rbl_r"] + bus("wbl", COLUMNS) + bus("wblb", COLUMNS)
                      + ["wbl_r", "wblb_r"] + bus("D", COLUMNS) + bus("Q", COLUMNS)
                      + ["sae_i", "wde_i", "detect", "VDD_COL", "VSS", "zapsram8_columns"]))
    lines.append(".ends zapsram8_core")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="where the netlists are written")
    folder = parser.parse_args(argv).folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "zapsram8_array.spice").write_text(array())
    (folder / "zapsram8_core.spice").write_text(core())
    (folder / "zapsram8_rows.spice").write_text(rows())
    (folder / "zapsram8_columns.spice").write_text(columns())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
