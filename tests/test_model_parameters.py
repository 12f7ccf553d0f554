# ------------------------------------------------------------------
# test_model_parameters.py: model parameter extraction
# ------------------------------------------------------------------
import math

import pytest

import model
import model_parameters as parameters
from model_parameters import ParameterError

# ------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------
OUTPUT = """Circuit: core
Note: no compatibility mode selected
figures
read_wordline_ns = 3.6018000000e-01
detector_ns = 4.8343000000e-01
Note: Simulation executed from .control section
"""


def test_figures_read_after_their_marker():
    found = parameters.parse_figures(OUTPUT, ["read_wordline_ns", "detector_ns"])
    assert found == {"read_wordline_ns": pytest.approx(0.36018), "detector_ns": pytest.approx(0.48343)}


def test_missing_figure_fails():
    with pytest.raises(ParameterError, match="detector_ns"):
        parameters.parse_figures(OUTPUT.replace("detector_ns", "detect_ns"), ["read_wordline_ns", "detector_ns"])


def test_no_marker_fails():
    with pytest.raises(ParameterError, match="no figures"):
        parameters.parse_figures(OUTPUT.replace("figures\n", ""), ["read_wordline_ns"])


def test_not_a_number_fails():
    with pytest.raises(ParameterError, match="not a number"):
        parameters.parse_figures(OUTPUT.replace("4.8343000000e-01", "nan"), ["detector_ns"])


def test_figures_before_the_marker_are_not_read():
    text = "read_wordline_ns = 1.0\n" + OUTPUT.replace("read_wordline_ns = 3.6018000000e-01\n", "")
    with pytest.raises(ParameterError, match="read_wordline_ns"):
        parameters.parse_figures(text, ["read_wordline_ns"])


# ------------------------------------------------------------------
# Bitline equations
# ------------------------------------------------------------------
def test_constant_current_is_its_own_effective_current():
    table = [(v / 100, 50e-6) for v in range(0, 181)]
    assert parameters.effective_current(table, 0.8, 1.8) == pytest.approx(50e-6)


def test_linear_current_gives_logarithmic_mean():
    # I = g V discharges from 1.8 to 0.9 V in C ln(2) / g, so the effective
    # current is g (1.8 - 0.9) / ln(2), not the midpoint's g 1.35
    g = 100e-6
    table = [(v / 1000, g * v / 1000) for v in range(1, 1801)]
    expected = g * 0.9 / math.log(2)
    assert parameters.effective_current(table, 0.9, 1.8) == pytest.approx(expected, rel=1e-4)
    assert parameters.effective_current(table, 0.9, 1.8) != pytest.approx(g * 1.35, rel=1e-2)


def test_table_order_does_not_matter():
    table = [(v / 100, (1 + v) * 1e-6) for v in range(0, 181)]
    assert parameters.effective_current(table, 0.5, 1.8) == \
        pytest.approx(parameters.effective_current(list(reversed(table)), 0.5, 1.8))


def test_table_short_of_the_swing_fails():
    table = [(v / 100, 50e-6) for v in range(0, 150)]
    with pytest.raises(ParameterError, match="span"):
        parameters.effective_current(table, 0.8, 1.8)


def test_negative_current_fails():
    table = [(v / 100, -50e-6) for v in range(0, 181)]
    with pytest.raises(ParameterError, match="not positive"):
        parameters.effective_current(table, 0.8, 1.8)


def test_empty_swing_fails():
    table = [(v / 100, 50e-6) for v in range(0, 181)]
    with pytest.raises(ParameterError, match="empty swing"):
        parameters.effective_current(table, 1.8, 0.8)


def test_probe_capacitance_known_answer():
    # 20 uA for 1 ns over 1 V is 20 fF, and twice the time is twice that
    assert parameters.capacitance_ff(1.0, 1.0) == pytest.approx(20.0)
    assert parameters.capacitance_ff(2.0, 1.0) == pytest.approx(40.0)
    assert parameters.capacitance_ff(1.0, 0.5) == pytest.approx(40.0)


def test_probe_without_time_fails():
    with pytest.raises(ParameterError):
        parameters.capacitance_ff(0.0, 1.0)


def test_current_table_garbled_line_fails(tmp_path):
    path = tmp_path / "cell_current.txt"
    path.write_text(" 0.0  1e-5\n 0.1  garbled\n")
    with pytest.raises(ParameterError, match="unreadable"):
        parameters.read_table(path)


def test_current_table_missing_fails(tmp_path):
    with pytest.raises(ParameterError, match="missing"):
        parameters.read_table(tmp_path / "cell_current.txt")


# ------------------------------------------------------------------
# Corners and states
# ------------------------------------------------------------------
def test_corner_header_names_the_corner(tmp_path):
    header = parameters.corner_header("ss", 1.5, -40, pdk_root=tmp_path)
    assert "parameters_fet_ss.spice" in header
    assert "corners/ss.spice" in header
    assert ".temp -40" in header and ".param vdd=1.5" in header


def test_corner_header_unknown_process_fails():
    with pytest.raises(ParameterError):
        parameters.corner_header("nokit", 1.5, -40)


def test_every_data_cell_stores_one():
    lines = parameters.cell_states(1.8).splitlines()
    assert len(lines) == 256
    assert lines[0] == ".ic v(xcore.xarray.q0_0)=1.8 v(xcore.xarray.qb0_0)=0"
    assert lines[-1].startswith(".ic v(xcore.xarray.q15_15)=")


# ------------------------------------------------------------------
# Model error
# ------------------------------------------------------------------
def test_error_is_symmetric_in_sign():
    assert model.error_pct(4.4, 4.0) == pytest.approx(10.0)
    assert model.error_pct(3.6, 4.0) == pytest.approx(10.0)


def test_error_against_no_access_fails():
    with pytest.raises(model.BenchError):
        model.error_pct(2.0, 0.0)


def test_inline_drops_the_supply_parameter(tmp_path):
    (tmp_path / "inner.spice").write_text("vdd vdd 0 {vdd}\n")
    (tmp_path / "outer.spice").write_text(".param vdd = 1.8\n.include inner.spice\n.tran 1n 10n\n")
    text = model.inline(tmp_path / "outer.spice")
    assert ".param vdd" not in text
    assert "vdd vdd 0 {vdd}" in text and ".tran 1n 10n" in text
