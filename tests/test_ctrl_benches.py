# ------------------------------------------------------------------
# test_ctrl_benches.py: log parsing of the controller's Icarus benches
# ------------------------------------------------------------------
from pathlib import Path

import pytest

import ctrl_bench
import ctrl_reset
from ctrl_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------
# ctrl_bench
# ------------------------------------------------------------------
def test_bench_log_known_answer():
    figures, failures = ctrl_bench.bench_figures(case("ctrl_bench_pass.log"))
    assert figures == {"failures": 0, "reads_checked": 933, "writes": 841, "cycles": 2202, "seed": 1}
    assert failures == []


def test_bench_log_with_failures():
    figures, failures = ctrl_bench.bench_figures(case("ctrl_bench_failures.log"))
    assert figures["failures"] == 2
    assert len(failures) == 2
    assert "row 1" in failures[1]


def test_truncated_bench_log_fails():
    with pytest.raises(BenchError, match="has no failures"):
        ctrl_bench.bench_figures(case("ctrl_bench_truncated.log"))


def test_garbled_bench_log_fails():
    with pytest.raises(BenchError, match="line 2"):
        ctrl_bench.bench_figures(case("ctrl_bench_garbled.log"))


def test_failure_count_must_match_its_lines():
    text = case("ctrl_bench_failures.log").replace("failures = 2", "failures = 0")
    with pytest.raises(BenchError, match="lists 2"):
        ctrl_bench.bench_figures(text)


def test_repeated_figure_fails():
    with pytest.raises(BenchError, match="repeats failures"):
        ctrl_bench.bench_figures(case("ctrl_bench_pass.log") + "failures = 0\n")


def test_bench_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl_bench.main(["--parameters", str(CASES / "ctrl_bench_pass.log")]) == 1


def test_bench_without_parameters_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert ctrl_bench.main(["--work", str(tmp_path)]) == 1


# ------------------------------------------------------------------
# ctrl_reset
# ------------------------------------------------------------------
def test_reset_log_known_answer():
    figures, unknown = ctrl_reset.reset_figures(case("ctrl_reset_pass.log"))
    assert figures == {"unknown_outputs": 0, "follows_input": 6, "outputs_checked": 40}
    assert unknown == []


def test_reset_log_with_unknown_output():
    figures, unknown = ctrl_reset.reset_figures(case("ctrl_reset_unknown.log"))
    assert figures["unknown_outputs"] == 1
    assert unknown == ["unknown: clk_low end_of_reset park = x"]


def test_reset_log_of_an_early_end_fails():
    with pytest.raises(BenchError):
        ctrl_reset.reset_figures(case("ctrl_reset_truncated.log"))


def test_reset_log_without_summary_fails():
    text = "\n".join(case("ctrl_reset_unknown.log").splitlines()[:7])
    with pytest.raises(BenchError, match="has no unknown_outputs"):
        ctrl_reset.reset_figures(text)
