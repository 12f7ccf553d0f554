# ------------------------------------------------------------------
# test_netlist_to_spice.py: Yosys JSON to flat SPICE converter checks
# ------------------------------------------------------------------
import importlib.util
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "syn" / "netlist_to_spice.py"
CASES = ROOT / "tests" / "cases"
STAND_IN = ROOT / "tests" / "fixtures" / "ctrl_kit.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Transistors of each kit cell in ctrl_tiny.json, counted in the kit's netlist
KIT_TRANSISTORS = {
    "sky130_fd_sc_hd__nand2b_1": 6,
    "sky130_fd_sc_hd__dlrtp_1":  20,
    "sky130_fd_sc_hd__dlxtp_1":  18,
    "sky130_fd_sc_hd__or2_1":    6,
}

# Cells of the real kit that hold a resistor, a diode or other cells
NOT_FLAT = {"sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__diode_2", "sky130_fd_sc_hd__macro_sparecell"}


def run(source, target, kit=STAND_IN):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), "--kit", str(kit)],
                          capture_output=True, text=True)


def tiny():
    return json.loads((CASES / "ctrl_tiny.json").read_text())


def write_case(tmp_path, design):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


def write_kit(tmp_path, old, new):
    text = STAND_IN.read_text()
    assert text.count(old) == 1
    path = tmp_path / "kit.spice"
    path.write_text(text.replace(old, new))
    return path


def convert(tmp_path, design=None, kit=STAND_IN):
    source = CASES / "ctrl_tiny.json" if design is None else write_case(tmp_path, design)
    result = run(source, tmp_path / "out.spice", kit)
    assert result.returncode == 0, result.stderr
    return (tmp_path / "out.spice").read_text()


def transistors(text):
    """Transistor lines as (name, terminals, model, parameters)."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            found.append((words[0], positional[1:5], positional[5], parameters))
    return found


def instance(text, number):
    return [item for item in transistors(text) if item[0].startswith(f"X{number}_")]


def local_nets(text, number):
    return {node for item in instance(text, number) for node in item[1] if node.startswith(f"X{number}_")}


def load_module():
    spec = importlib.util.spec_from_file_location("netlist_to_spice", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------
def test_known_answer(tmp_path):
    assert convert(tmp_path) == (CASES / "ctrl_tiny.spice").read_text()


def test_stand_in_matches_kit(tmp_path):
    assert KIT.exists(), f"the kit's cell netlist {KIT} is not installed"
    assert convert(tmp_path, kit=KIT) == (CASES / "ctrl_tiny.spice").read_text()


def test_port_order_and_supplies(tmp_path):
    text = convert(tmp_path)
    lines = text.splitlines()
    assert ".subckt tiny CLK D0 D1 Q0 Q1 READY VDD VSS" in lines
    latch = {name: nodes for name, nodes, model, parameters in instance(text, 2)}
    # dlrtp_1 X19: a_929_47# RESET_B VGND VNB, with RESET_B tied high
    assert latch["X2_19"] == ["X2_a_929_47", "VDD", "VSS", "VSS"]
    # dlrtp_1 X6: VPWR a_711_21# Q VPB
    assert latch["X2_6"] == ["VDD", "X2_a_711_21", "Q0", "VDD"]
    # dlrtp_1 X13: a_27_47# GATE VGND VNB
    assert latch["X2_13"] == ["X2_a_27_47", "open", "VSS", "VSS"]
    gate = {name: nodes for name, nodes, model, parameters in instance(text, 4)}
    # or2_1 X5: VPWR a_68_297# X VPB, X0: a_150_297# A VPWR VPB with A tied low
    assert gate["X4_5"] == ["VDD", "X4_a_68_297", "READY", "VDD"]
    assert gate["X4_0"] == ["X4_a_150_297", "VSS", "VDD", "VDD"]
    assert not any(re.search(r"\bVP(WR|B)\b|\bVN?GND\b|\bVNB\b", line) for line in lines if not line.startswith("*"))


# ------------------------------------------------------------------
# Flat expansion
# ------------------------------------------------------------------
def test_cells_expand_to_their_transistors(tmp_path):
    text = convert(tmp_path)
    counts = Counter(name.split("_")[0] for name, _, _, _ in transistors(text))
    assert counts == {"X1": 6, "X2": 20, "X3": 18, "X4": 6}
    assert list(counts.values()) == list(KIT_TRANSISTORS.values())
    assert not any(line.split()[-1].startswith("sky130_fd_sc_hd__") for line in text.splitlines() if line)
    models = {model for _, _, model, _ in transistors(text)}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                      "sky130_fd_pr__special_nfet_01v8", "sky130_fd_pr__special_pfet_01v8_hvt"}


def test_junction_areas(tmp_path):
    text = convert(tmp_path)
    lines = text.splitlines()
    # nand2b_1 X1 is 0.42 um wide and X3 is 1 um wide
    assert "X1_1 X1_a_27_93 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in lines
    assert "X1_3 VDD CLK open VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines
    # dlrtp_1 X7 is a special pfet 0.36 um wide
    assert "X2_7 X2_a_465_369 X2_a_27_47 X2_a_560_425 VDD sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15 ad=0.1044 as=0.1044 pd=1.3 ps=1.3" in lines
    for name, _, _, parameters in transistors(text):
        assert list(parameters) == ["w", "l", "ad", "as", "pd", "ps"], name
        width = float(parameters["w"])
        assert 0.36 <= width <= 1.0, name
        assert float(parameters["l"]) == 0.15, name
        assert float(parameters["ad"]) == float(parameters["as"]) == pytest.approx(width * 0.29, abs=1e-6), name
        assert float(parameters["pd"]) == float(parameters["ps"]) == pytest.approx(2 * (width + 0.29), abs=1e-6), name


def test_internal_nets_stay_apart(tmp_path):
    design = tiny()
    module = design["modules"]["tiny"]
    module["ports"]["echo"] = {"direction": "output", "bits": [9]}
    module["netnames"]["echo"] = {"hide_name": 0, "bits": [9]}
    module["cells"]["latch_echo"] = {
        "type": "sky130_fd_sc_hd__dlrtp_1",
        "port_directions": {"D": "input", "GATE": "input", "RESET_B": "input", "Q": "output"},
        "connections": {"Q": [9], "RESET_B": ["1"], "GATE": [8], "D": [4]},
    }
    text = convert(tmp_path, design)
    first, second = local_nets(text, 2), local_nets(text, 5)
    assert len(first) == len(second) == 10
    assert {net[3:] for net in first} == {net[3:] for net in second}
    assert not first & second
    assert "X5_a_560_425" in second
    assert len(instance(text, 5)) == KIT_TRANSISTORS["sky130_fd_sc_hd__dlrtp_1"]


def test_no_hash_in_output(tmp_path):
    assert "#" in STAND_IN.read_text()
    assert "#" not in convert(tmp_path)
    assert "#" not in convert(tmp_path, kit=KIT)


def test_continuation_and_other_parameters(tmp_path):
    kit = write_kit(tmp_path, "X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n",
                    "X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt\n+ w=1e+06u l=150000u nf=1 mult=2\n")
    lines = convert(tmp_path, kit=kit).splitlines()
    assert "X1_3 VDD CLK open VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=2" in lines


def test_real_kit_cells():
    assert KIT.exists(), f"the kit's cell netlist {KIT} is not installed"
    converter = load_module()
    cells = converter.read_kit(KIT)
    assert len(cells) > 400
    refused = set()
    count = 0
    for cell in cells.values():
        try:
            count += len(converter.read_transistors(cell, KIT))
        except converter.NetlistError as error:
            assert "not a kit transistor" in str(error)
            refused.add(cell.name)
    assert refused == NOT_FLAT
    assert count > 8000
    for name, number in KIT_TRANSISTORS.items():
        assert len(converter.read_transistors(cells[name], KIT)) == number


# ------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------
def test_missing_input(tmp_path):
    result = run(CASES / "ctrl_absent.json", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_input(tmp_path):
    result = run(CASES / "ctrl_garbled.json", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "not valid JSON" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_kit(tmp_path):
    result = run(CASES / "ctrl_tiny.json", tmp_path / "out.spice", CASES / "ctrl_absent.spice")
    assert result.returncode != 0
    assert "cannot read the kit's cell netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_unknown_cell(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["cells"]["tie"]["type"] = "sky130_fd_sc_hd__or2_9"
    result = run(write_case(tmp_path, design), tmp_path / "out.spice")
    assert result.returncode != 0
    assert "does not define" in result.stderr


def test_unconnected_pin(tmp_path):
    design = tiny()
    del design["modules"]["tiny"]["cells"]["latch_low"]["connections"]["RESET_B"]
    result = run(write_case(tmp_path, design), tmp_path / "out.spice")
    assert result.returncode != 0
    assert "RESET_B" in result.stderr and "not connected" in result.stderr


def test_undriven_net(tmp_path):
    design = tiny()
    del design["modules"]["tiny"]["cells"]["$abc$1$inverter"]
    result = run(write_case(tmp_path, design), tmp_path / "out.spice")
    assert result.returncode != 0
    assert "nothing drives" in result.stderr


def test_unknown_value(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["cells"]["tie"]["connections"]["A"] = ["x"]
    result = run(write_case(tmp_path, design), tmp_path / "out.spice")
    assert result.returncode != 0
    assert "'x'" in result.stderr


def test_net_clashes_with_internal_net(tmp_path):
    design = tiny()
    design["modules"]["tiny"]["netnames"]["X2_a_711_21"] = design["modules"]["tiny"]["netnames"].pop("open")
    result = run(write_case(tmp_path, design), tmp_path / "out.spice")
    assert result.returncode != 0
    assert "X2_A_711_21" in result.stderr and "clash" in result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 l=150000u",
     "line 9 (cell sky130_fd_sc_hd__nand2b_1): transistor X1 has no w="),
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=150000u",
     "w of transistor X1 is 'wide', which is not a number"),
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "X1 a_27_93# A_N VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "transistor X1 has 3 terminals instead of 4"),
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=1.218e+11p",
     "transistor X1 already carries ad="),
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u nf=2",
     "nf = 1 only"),
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "XR1 a_27_93# VGND sky130_fd_pr__res_generic_po w=480000u l=45000u",
     "is not a kit transistor"),
    ("X1 a_27_93# A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "X1 a_27_93 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
     "nets a_27_93# and a_27_93 both become a_27_93"),
    ("X5 Y a_27_93# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n",
     "X5 Y a_27_93# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n",
     ".subckt inside subcircuit sky130_fd_sc_hd__nand2b_1"),
])
def test_unreadable_kit_line(tmp_path, old, new, message):
    result = run(CASES / "ctrl_tiny.json", tmp_path / "out.spice", write_kit(tmp_path, old, new))
    assert result.returncode != 0
    assert result.stderr.startswith("netlist_to_spice: error: ")
    assert message in result.stderr
    assert not (tmp_path / "out.spice").exists()
