# ------------------------------------------------------------------
# test_snm.py: hold margin from butterfly curves
# ------------------------------------------------------------------
import numpy as np
import pytest

import snm

VDD = 1.5


def step(threshold, width=1e-3, points=3001):
    """A near-ideal inverter switching at threshold."""
    x = np.linspace(0, VDD, points)
    y = np.clip((threshold + width / 2 - x) / width, 0, 1) * VDD
    return x, y


def butterfly(first, second):
    q_forced, qb_answer = step(first)
    qb_forced, q_answer = step(second)
    return q_forced, qb_answer, qb_forced, q_answer


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------
def test_ideal_symmetric_cell_gives_half_supply():
    assert snm.hold_margin(*butterfly(0.75, 0.75)) == pytest.approx(0.75, abs=3e-3)


def test_smaller_lobe_is_taken_in_both_orders():
    # Lobes of 0.6 and 0.75 V, one way round and then the other.
    assert snm.hold_margin(*butterfly(0.6, 0.75)) == pytest.approx(0.6, abs=3e-3)
    assert snm.hold_margin(*butterfly(0.75, 0.6)) == pytest.approx(0.6, abs=3e-3)


def test_low_gain_cell_has_no_second_lobe():
    x = np.linspace(0, VDD, 501)
    y = VDD / 2 + 0.5 * (VDD / 2 - x)
    assert snm.hold_margin(x, y, x, y) == 0


def test_cell_stuck_in_one_state_has_no_margin():
    # QB never falls below 0.5 V, where the second inverter already
    # gives 0, so the loop only holds Q low.
    q_forced, qb_answer = step(0.2)
    qb_forced, q_answer = step(0.4)
    x = np.linspace(0, VDD, 3001)
    stuck = np.where(x < 0.2, VDD, 0.5)
    assert snm.hold_margin(q_forced, stuck, qb_forced, q_answer) == 0


def test_written_file_round_trip(tmp_path):
    q_forced, qb_answer, qb_forced, q_answer = butterfly(0.6, 0.75)
    rows = np.column_stack([q_forced, q_forced, q_forced, qb_answer, qb_forced, qb_forced, qb_forced, q_answer])
    path = tmp_path / "butterfly.txt"
    np.savetxt(path, rows)
    assert snm.main(["snm.py", str(path)]) == 0


def test_printed_figure_is_in_millivolts(tmp_path, capsys):
    q_forced, qb_answer, qb_forced, q_answer = butterfly(0.6, 0.75)
    rows = np.column_stack([q_forced, q_forced, q_forced, qb_answer, qb_forced, qb_forced, qb_forced, q_answer])
    np.savetxt(tmp_path / "butterfly.txt", rows)
    snm.main(["snm.py", str(tmp_path / "butterfly.txt")])
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(600, abs=3)


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert snm.main(["snm.py", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text("0 0 0 1.5 0 0 0 1.5\n0.1 0.1 nonsense\n")
    assert snm.main(["snm.py", str(path)]) == 1


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text("0 0 0 1.5\n")
    assert snm.main(["snm.py", str(path)]) == 1


def test_empty_file_fails(tmp_path):
    path = tmp_path / "butterfly.txt"
    path.write_text("")
    assert snm.main(["snm.py", str(path)]) == 1


def test_curve_with_nan_fails():
    x = np.linspace(0, VDD, 11)
    y = x.copy()
    y[3] = np.nan
    with pytest.raises(snm.ButterflyError):
        snm.hold_margin(x, y, x, y)
