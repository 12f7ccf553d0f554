# ------------------------------------------------------------------
# test_netlist_to_spice.py: Yosys JSON to SPICE converter checks
# ------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "syn" / "netlist_to_spice.py"
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

pytestmark = pytest.mark.skipif(not KIT.exists(), reason="the sky130_fd_sc_hd cell netlist is not installed")


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), "--kit", str(KIT)],
                          capture_output=True, text=True)


def tiny():
    return json.loads((CASES / "ctrl_tiny.json").read_text())


def write_case(tmp_path, design):
    path = tmp_path / "case.json"
    path.write_text(json.dumps(design))
    return path


# ------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------
def test_known_answer(tmp_path):
    result = run(CASES / "ctrl_tiny.json", tmp_path / "tiny.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "tiny.spice").read_text() == (CASES / "ctrl_tiny.spice").read_text()


def test_port_order_and_supplies(tmp_path):
    run(CASES / "ctrl_tiny.json", tmp_path / "tiny.spice")
    lines = (tmp_path / "tiny.spice").read_text().splitlines()
    assert ".subckt tiny CLK D0 D1 Q0 Q1 READY VDD VSS" in lines
    latch = next(line.split() for line in lines if line.endswith("sky130_fd_sc_hd__dlrtp_1"))
    # Kit order: D GATE RESET_B VGND VNB VPB VPWR Q
    assert latch[1:9] == ["D0", "open", "VDD", "VSS", "VSS", "VDD", "VDD", "Q0"]
    gate = next(line.split() for line in lines if line.endswith("sky130_fd_sc_hd__or2_1"))
    assert gate[1:8] == ["VSS", "open", "VSS", "VSS", "VDD", "VDD", "READY"]
    assert not any(line.lower().startswith(".subckt sky130") for line in lines)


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
