# ------------------------------------------------------------------
# test_read_access.py: clock-to-output measurement
# ------------------------------------------------------------------
import json

import numpy as np
import pytest

import read_access
from waves import WaveError

VDD = 1.8
LABELS = {"read_1_after_0": 60, "read_1_after_1": 70, "read_0_after_1": 90}
PERIOD_S = 10e-9


def ramp(time, start, stop, begin, end):
    """A level moving linearly from begin to end between start and stop."""
    share = np.clip((time - start) / (stop - start), 0, 1)
    return begin + share * (end - begin)


def waves_for(rise_ns=5.0, fall_ns=6.0, dip=False):
    time = np.arange(0, 110e-9, 0.01e-9)
    clock = np.zeros_like(time)
    for edge in (20, 30, 40, 50, 60, 70, 80, 90, 100):
        clock = np.maximum(clock, ramp(time, edge * 1e-9, edge * 1e-9 + 0.1e-9, 0, VDD)
                           * (time < (edge + 4) * 1e-9))
    output = np.zeros_like(time)
    # Q moves over 1 ns and passes 10% of its final level rise_ns after
    # the clock's 50% point at 60.05 ns, and fall_ns after 90.05 ns.
    start = 60.05 + rise_ns - 0.9
    output += ramp(time, start * 1e-9, (start + 1) * 1e-9, 0, VDD)
    start = 90.05 + fall_ns - 0.9
    output -= ramp(time, start * 1e-9, (start + 1) * 1e-9, 0, VDD)
    if dip:
        output -= ramp(time, 72e-9, 72.5e-9, 0, 0.3 * VDD) * (time < 73e-9)
    return {"time": time, "clk": clock, "q15": output}


def test_slower_read_sets_the_access_in_both_orders():
    figures = read_access.access(waves_for(5.0, 6.0), LABELS, VDD, PERIOD_S)
    assert figures["t_access_ns"] == pytest.approx(6.0, abs=0.005)
    figures = read_access.access(waves_for(6.5, 4.0), LABELS, VDD, PERIOD_S)
    assert figures["t_access_ns"] == pytest.approx(6.5, abs=0.005)
    assert figures["t_read_0_ns"] == pytest.approx(4.0, abs=0.005)


def test_dip_in_read_of_one_after_one_gives_no_figure():
    with pytest.raises(WaveError):
        read_access.access(waves_for(dip=True), LABELS, VDD, PERIOD_S)


def test_inverted_output_gives_no_figure():
    waves = waves_for()
    waves["q15"] = VDD - waves["q15"]
    with pytest.raises(WaveError):
        read_access.access(waves, LABELS, VDD, PERIOD_S)


def test_missing_output_fails(tmp_path):
    waves = waves_for()
    names = ["time", "clk"]
    rows = np.column_stack([waves[name] for name in names])
    (tmp_path / "access.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows))
    (tmp_path / "p.json").write_text(json.dumps({"labels": LABELS, "period_ns": 10}))
    assert read_access.main(["read_access.py", "--waves", str(tmp_path / "access.txt"),
                             "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"]) == 1


def test_garbled_pattern_fails(tmp_path):
    (tmp_path / "p.json").write_text("[]")
    assert read_access.main(["read_access.py", "--waves", str(tmp_path / "absent.txt"),
                             "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"]) == 1


def test_whole_run_prints_nanoseconds(tmp_path, capsys):
    waves = waves_for(5.0, 6.0)
    names = ["time", "clk", "q15"]
    rows = np.column_stack([waves[name] for name in names])
    (tmp_path / "access.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows))
    (tmp_path / "p.json").write_text(json.dumps({"labels": LABELS, "period_ns": 10}))
    assert read_access.main(["read_access.py", "--waves", str(tmp_path / "access.txt"),
                             "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    value = float(out.split("t_access_ns = ")[1].split()[0])
    assert value == pytest.approx(6.0, abs=0.005)
