# ------------------------------------------------------------------
# test_patterns.py: bench patterns against an ideal memory
# ------------------------------------------------------------------
import json

import pytest

import patterns


def replay(pattern, row_of=lambda address: address):
    """Errors an ideal 16 x 16 memory makes on the pattern's checks, with
    row_of standing for the decoder."""
    memory = dict(pattern.state)
    errors, last = 0, None
    for cycle in pattern.cycles:
        if cycle.kind == "write" and not cycle.reset:
            memory[row_of(cycle.address)] = cycle.word
        elif cycle.kind == "read":
            last = memory.get(row_of(cycle.address), 0)
            errors += bin(last ^ cycle.expect).count("1")
        elif cycle.kind == "stop":
            errors += bin(last ^ cycle.expect).count("1")
    return errors


def test_full_pattern_checks_512_bits():
    summary = json.loads(json.dumps(patterns.build(patterns.function_full())[6]))
    counted = [check for check in summary if check["check"] == "count"]
    assert len(counted) * 16 == 512


def test_full_pattern_passes_on_a_working_decoder():
    assert replay(patterns.function_full()) == 0


@pytest.mark.parametrize("stuck", [lambda a: a | 8, lambda a: a & 7, lambda a: 3 if a == 1 else a,
                                   lambda a: 14 if a == 12 else a])
def test_full_pattern_catches_aliased_rows(stuck):
    assert replay(patterns.function_full(), stuck) > 0


def test_full_pattern_takes_64_cycles():
    cycles = [c for c in patterns.function_full().cycles if c.kind in ("read", "write")]
    assert len(cycles) == 64


def test_inputs_move_hold_time_after_the_edge():
    clock, chip, write, reset, address, data, checks, edges, labels, windows, end = patterns.build(patterns.function_full())
    moves = {time for time, _ in address[0].points[1::2]}
    assert moves and moves <= {edge + patterns.HOLD_NS for edge in edges}


def test_wake_read_lowers_cen_setup_before_the_edge():
    pattern = patterns.function_corners()
    clock, chip, *_, edges, labels, windows, end = patterns.build(pattern)
    wake = next(i for i, c in enumerate(c for c in pattern.cycles if c.kind != "stop") if c.cen_setup_ns)
    falls = [time for time, level in chip.points if level == 0]
    assert any(abs(time - patterns.EDGE_NS - (edges[wake] - 2.5)) < 1e-9 for time in falls)


def test_corner_pattern_passes_and_guards_word_zero():
    pattern = patterns.function_corners()
    assert replay(pattern) == 0
    # A reset that lets the write land in row 0 corrupts the retained word.
    assert replay(pattern, lambda a: a) == 0
    broken = patterns.function_corners()
    for cycle in broken.cycles:
        if cycle.reset:
            cycle.address, cycle.reset = 0, None
    assert replay(broken) > 0


def test_deselected_windows_span_the_low_phase_before_and_the_high_phase():
    pattern = patterns.function_corners()
    *_, edges, labels, windows, end = patterns.build(pattern)
    idle = [edge for edge, cycle in zip(edges, (c for c in pattern.cycles if c.kind != "stop")) if cycle.kind == "idle"]
    assert len(windows) == len(idle) == 3
    for (start, stop), edge in zip(windows, idle):
        assert stop == edge + patterns.HIGH_NS
        first = edge == edges[0]
        assert start == (patterns.RESET_NS if first else edge - patterns.PERIOD_NS + patterns.HIGH_NS)


def test_long_high_phase_moves_every_edge():
    short, long = patterns.build(patterns.read_access()), patterns.build(patterns.read_access_long())
    assert long[8]["read_0_after_1"] - long[8]["read_1_after_0"] == 3 * 12.0
    assert short[8]["read_0_after_1"] - short[8]["read_1_after_0"] == 3 * 10.0
    points = long[0].points
    moves = [(time, level) for (_, before), (time, level) in zip(points, points[1:]) if level != before]
    rises = [time for time, level in moves if level == 1]
    falls = [time for time, level in moves if level == 0]
    assert len(rises) == len(falls) == 9
    assert all(abs(fall - rise - 8.0) < 1e-9 for rise, fall in zip(rises, falls))


def test_standby_stops_follow_each_access(tmp_path):
    patterns.standby(tmp_path)
    text = (tmp_path / "standby_leakage.spice").read_text()
    for state in ("read_high", "read_low", "write_high", "write_low", "deselect_high", "deselect_low"):
        assert f"i_{state}_ua" in text
    assert "i_leak_ua param='max(max(max(max(max(i_read_high_ua" in text
