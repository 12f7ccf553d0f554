# ------------------------------------------------------------------
# test_count_bits.py: read-back score of the function benches
# ------------------------------------------------------------------
import json

import numpy as np
import pytest

import count_bits
from waves import WaveError

VDD = 1.8


def waves_for(words, times_ns, edges=None):
    """Q held at each word from its time on, with sharp steps."""
    time = np.arange(0, (times_ns[-1] + 20) * 1e-9, 0.1e-9)
    waves = {"time": time}
    for bit in range(16):
        level = np.zeros_like(time)
        for word, start in zip(words, times_ns):
            level[time >= start * 1e-9] = VDD * ((word >> bit) & 1)
        waves[f"q{bit}"] = level
    if edges is not None:
        waves["edges"] = np.full_like(time, edges)
    return waves


def pattern(checks, rising_edges=4):
    return {"rising_edges": rising_edges, "checks": checks}


def check(time_ns, word, name="count"):
    return {"time_ns": time_ns, "word": word, "check": name, "address": 0}


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_every_bit_right():
    waves = waves_for([0x5555, 0xAAAA], [5, 15])
    correct, gates, _ = count_bits.score(waves, pattern([check(10, 0x5555), check(20, 0xAAAA)]), VDD)
    assert correct == 32 and gates == {}


def test_wrong_bits_are_counted_one_by_one():
    waves = waves_for([0x5554, 0xAAAA ^ 0x0300], [5, 15])
    correct, _, _ = count_bits.score(waves, pattern([check(10, 0x5555), check(20, 0xAAAA)]), VDD)
    assert correct == 29


def test_sample_time_is_honoured():
    # Q moves to the right word only after the check time.
    waves = waves_for([0x0000, 0xFFFF], [5, 12])
    correct, _, _ = count_bits.score(waves, pattern([check(10, 0xFFFF)]), VDD)
    assert correct == 0


def test_mid_rail_level_is_no_bit():
    waves = waves_for([0xFFFF], [5])
    waves["q3"] = np.full_like(waves["time"], 0.5 * VDD)
    correct, _, _ = count_bits.score(waves, pattern([check(10, 0xFFFF)]), VDD)
    assert correct == 15


def test_failed_gate_withholds_the_figure():
    waves = waves_for([0xFFFF, 0x0F0F], [5, 15])
    checks = [check(10, 0xFFFF), check(20, 0x0F0E, "wake_read")]
    correct, gates, _ = count_bits.score(waves, pattern(checks), VDD)
    assert correct is None and gates == {"wake_read": 1}


def test_passed_gate_is_not_counted_as_bits():
    waves = waves_for([0xFFFF, 0x0F0F], [5, 15])
    checks = [check(10, 0xFFFF), check(20, 0x0F0F, "wake_read")]
    correct, gates, _ = count_bits.score(waves, pattern(checks), VDD)
    assert correct == 16 and gates == {"wake_read": 0}


def test_clock_edge_count_in_both_directions():
    checks = [check(10, 0xFFFF)]
    for seen in (3, 5):
        correct, gates, edges = count_bits.score(waves_for([0xFFFF], [5], edges=seen), pattern(checks), VDD)
        assert correct is None and gates["clock_edges"] == 1 and edges == seen
    correct, gates, _ = count_bits.score(waves_for([0xFFFF], [5], edges=4), pattern(checks), VDD)
    assert correct == 16 and gates["clock_edges"] == 0


def with_precharge(waves, dips_ns=()):
    """A precharge line held high, with 0.5 ns dips to VSS at given times."""
    time = waves["time"]
    level = np.full_like(time, VDD)
    for start in dips_ns:
        level[(time >= start * 1e-9) & (time < (start + 0.5) * 1e-9)] = 0.0
    waves["xmacro.xcore.pre_n_i"] = level
    return waves


def test_precharge_in_a_deselected_cycle_withholds_the_figure():
    checks = [check(10, 0xFFFF)]
    deselected = dict(pattern(checks), deselected_windows=[[12, 16], [30, 34]])
    clean = with_precharge(waves_for([0xFFFF, 0xFFFF], [5, 40]), dips_ns=[20])
    correct, gates, _ = count_bits.score(clean, deselected, VDD)
    assert correct == 16 and gates["precharge_in_deselect"] == 0
    for dips in ([13], [31], [13, 31.5]):
        correct, gates, _ = count_bits.score(with_precharge(waves_for([0xFFFF, 0xFFFF], [5, 40]), dips), deselected, VDD)
        assert correct is None and gates["precharge_in_deselect"] == len(dips)


def test_precharge_low_at_a_window_start_is_no_fall():
    checks = [check(10, 0xFFFF)]
    deselected = dict(pattern(checks), deselected_windows=[[12, 16]])
    correct, gates, _ = count_bits.score(with_precharge(waves_for([0xFFFF, 0xFFFF], [5, 40]), dips_ns=[11.8]), deselected, VDD)
    assert correct == 16 and gates["precharge_in_deselect"] == 0


def test_deselected_windows_without_a_precharge_wave_fail():
    deselected = dict(pattern([check(10, 0xFFFF)]), deselected_windows=[[12, 16]])
    with pytest.raises(WaveError):
        count_bits.score(waves_for([0xFFFF], [5]), deselected, VDD)


# ------------------------------------------------------------------
# Files and bad input
# ------------------------------------------------------------------
def write_waves(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_whole_run_prints_the_figure(tmp_path, capsys):
    write_waves(tmp_path / "q.txt", waves_for([0x5555], [5]))
    (tmp_path / "p.json").write_text(json.dumps(pattern([check(10, 0x5555)])))
    code = count_bits.main(["count_bits.py", "x", "--waves", str(tmp_path / "q.txt"),
                            "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"])
    assert code == 0 and "bits_correct = 16" in capsys.readouterr().out


def test_missing_waves_fail(tmp_path):
    (tmp_path / "p.json").write_text(json.dumps(pattern([check(10, 0x5555)])))
    assert count_bits.main(["count_bits.py", "x", "--waves", str(tmp_path / "absent.txt"),
                            "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"]) == 1


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "q.txt").write_text("time q0\n0 0\n1e-9 x\n2e-9 0\n")
    (tmp_path / "p.json").write_text(json.dumps(pattern([check(1, 0)])))
    assert count_bits.main(["count_bits.py", "x", "--waves", str(tmp_path / "q.txt"),
                            "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"]) == 1


def test_garbled_pattern_fails(tmp_path):
    write_waves(tmp_path / "q.txt", waves_for([0x5555], [5]))
    (tmp_path / "p.json").write_text("{not json")
    assert count_bits.main(["count_bits.py", "x", "--waves", str(tmp_path / "q.txt"),
                            "--pattern", str(tmp_path / "p.json"), "--vdd", "1.8"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_waves(tmp_path / "q.txt", waves_for([0x5555], [5]))
    (tmp_path / "p.json").write_text(json.dumps(pattern([check(10, 0x5555)])))
    assert count_bits.main(["count_bits.py", "x", "--waves", str(tmp_path / "q.txt"),
                            "--pattern", str(tmp_path / "p.json")]) == 1


def test_run_that_stopped_early_fails():
    waves = waves_for([0x5555], [5])
    with pytest.raises(WaveError):
        count_bits.score(waves, pattern([check(500, 0x5555)]), VDD)


def test_missing_output_bit_fails():
    waves = waves_for([0x5555], [5])
    del waves["q15"]
    with pytest.raises(WaveError):
        count_bits.score(waves, pattern([check(10, 0x5555)]), VDD)
