# ------------------------------------------------------------------
# test_ctrl_flow.py: figure extraction of the controller's flow
# ------------------------------------------------------------------
import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "syn" / "ctrl_flow.py"
CASES = ROOT / "tests" / "cases"
SYNTHESISED = CASES / "ctrl_flow_synthesised.v"


def load_module():
    spec = importlib.util.spec_from_file_location("ctrl_flow", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load_module()

# Final metrics as the stock flow writes them, both corners in one session
FINAL = {
    "finish__timing__setup__tns":        -0.61,
    "finish__timing__setup__ws":         -0.187,
    "finish__timing__hold__ws":          0.2596,
    "finish__timing__drv__max_slew":     0,
}

ROUTE = {
    "detailedroute__route__drc_errors__iter:0": 14,
    "detailedroute__route__drc_errors__iter:1": 2,
    "detailedroute__route__drc_errors":         2,
}


def write_run(work, route=ROUTE, final=FINAL, report=True, netlist="ctrl_flow_final.v"):
    """A run folder holding the flow's final files."""
    folders = flow.stage_folders(work)
    for folder in folders.values():
        folder.mkdir(parents=True)
    if route is not None:
        (folders["logs"] / flow.ROUTE_METRICS).write_text(json.dumps(route))
    if final is not None:
        (folders["logs"] / flow.FINAL_METRICS).write_text(json.dumps(final))
    if report:
        (folders["reports"] / flow.FINAL_REPORT).write_text("worst slack max -0.19\n")
    if netlist is not None:
        shutil.copy(CASES / netlist, folders["results"] / flow.FINAL_NETLIST)
    return work


# ------------------------------------------------------------------
# Known values
# ------------------------------------------------------------------
def test_figures_from_run_folder(tmp_path):
    assert flow.figures(write_run(tmp_path), SYNTHESISED) == (2, -0.187, 0.2596, 0)


def test_figures_count_the_final_netlist(tmp_path):
    work = write_run(tmp_path, netlist="ctrl_flow_resized.v")
    assert flow.figures(work, SYNTHESISED)[3] == 1


def test_route_violations_after_last_iteration():
    assert flow.route_violations({**ROUTE, "detailedroute__route__drc_errors": 0}) == 0


@pytest.mark.parametrize("slow, fast, worst", [
    ((-0.25, 0.31), (0.40, 0.07), (-0.25, 0.07)),
    ((0.52, 0.02), (-0.09, 0.44), (-0.09, 0.02)),
])
def test_worst_slack_over_corners(slow, fast, worst):
    metrics = {
        "finish__timing__setup__ws":             min(slow[0], fast[0]),
        "finish__timing__hold__ws":              min(slow[1], fast[1]),
        "finish__timing__setup__ws__corner:slow": slow[0],
        "finish__timing__hold__ws__corner:slow":  slow[1],
        "finish__timing__setup__ws__corner:fast": fast[0],
        "finish__timing__hold__ws__corner:fast":  fast[1],
    }
    assert flow.worst_slacks(metrics) == worst
    del metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"]
    assert flow.worst_slacks(metrics) == worst


def test_arrivals_fill_the_constraints(tmp_path):
    path = tmp_path / "arrivals.json"
    path.write_text(json.dumps({"slow": {"done_ns": 3.4, "idle_ns": 5.1}, "fast": {"done_ns": 1.2, "idle_ns": 1.9}}))
    assert flow.read_arrivals(path) == {
        "DONE_MAX_NS": "3.4000", "IDLE_MAX_NS": "5.1000",
        "DONE_MIN_NS": "1.2000", "IDLE_MIN_NS": "1.9000",
    }


# ------------------------------------------------------------------
# Garbled and missing inputs
# ------------------------------------------------------------------
def test_garbled_metrics_fail():
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.read_metrics(CASES / "ctrl_flow_garbled.json")


@pytest.mark.parametrize("change", [
    {"finish__timing__hold__ws": None},
    {"finish__timing__hold__ws": "N/A"},
    {"finish__timing__hold__ws": 1e30},
    {"finish__timing__setup__ws": float("nan")},
])
def test_unreadable_slack_fails(change):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks({**FINAL, **change})


def test_missing_slack_fails():
    metrics = {key: value for key, value in FINAL.items() if key != "finish__timing__hold__ws"}
    with pytest.raises(flow.FlowError, match="no hold slack"):
        flow.worst_slacks(metrics)


def test_one_corner_missing_fails():
    metrics = {**FINAL, "finish__timing__setup__ws__corner:slow": -0.187}
    with pytest.raises(flow.FlowError, match="fast corner"):
        flow.worst_slacks(metrics)


@pytest.mark.parametrize("value", [None, "3", -1, 2.5, True])
def test_unreadable_violation_count_fails(value):
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__route__drc_errors": value})


def test_missing_violation_count_fails():
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations({"detailedroute__route__drc_errors__iter:0": 14})


@pytest.mark.parametrize("missing", ["route", "final", "report", "netlist"])
def test_missing_file_fails(tmp_path, missing):
    work = write_run(tmp_path, **{missing: None if missing != "report" else False})
    with pytest.raises(flow.FlowError):
        flow.figures(work, SYNTHESISED)


def test_missing_synthesised_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read the netlist"):
        flow.figures(write_run(tmp_path / "run"), tmp_path / "absent.v")


@pytest.mark.parametrize("arrivals", [
    {"slow": {"done_ns": 3.4, "idle_ns": 5.1}, "fast": {"done_ns": 1.2}},
    {"slow": {"done_ns": 3.4, "idle_ns": "5.1"}, "fast": {"done_ns": 1.2, "idle_ns": 1.9}},
    {"slow": {"done_ns": 3.4, "idle_ns": 12.0}, "fast": {"done_ns": 1.2, "idle_ns": 1.9}},
    [3.4, 5.1, 1.2, 1.9],
])
def test_bad_arrivals_fail(tmp_path, arrivals):
    path = tmp_path / "arrivals.json"
    path.write_text(json.dumps(arrivals))
    with pytest.raises(flow.FlowError):
        flow.read_arrivals(path)


# ------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------
def stub_flow(monkeypatch):
    monkeypatch.setattr(flow, "write_run", lambda work, arrivals: work / "config.mk")
    monkeypatch.setattr(flow, "run_flow", lambda work, config: None)
    monkeypatch.setattr(flow, "NETLIST", SYNTHESISED)


def test_figures_and_arrivals_printed(tmp_path, monkeypatch, capsys):
    stub_flow(monkeypatch)
    write_run(tmp_path / "run")
    arrivals = tmp_path / "arrivals.json"
    arrivals.write_text(json.dumps({"slow": {"done_ns": 3.4, "idle_ns": 5.1}, "fast": {"done_ns": 1.2, "idle_ns": 1.9}}))
    assert flow.main(["--arrivals", str(arrivals), "--work", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_ns = -0.1870",
        "hold_slack_ns = 0.2596",
        "netlist_changes = 0",
        "slow_done_arrival_ns = 3.4000",
        "slow_idle_arrival_ns = 5.1000",
        "fast_done_arrival_ns = 1.2000",
        "fast_idle_arrival_ns = 1.9000",
    ]


def test_nothing_printed_without_a_figure(tmp_path, monkeypatch, capsys):
    stub_flow(monkeypatch)
    write_run(tmp_path / "run", final={"finish__timing__setup__ws": -0.187})
    arrivals = tmp_path / "arrivals.json"
    arrivals.write_text(json.dumps({"slow": {"done_ns": 3.4, "idle_ns": 5.1}, "fast": {"done_ns": 1.2, "idle_ns": 1.9}}))
    assert flow.main(["--arrivals", str(arrivals), "--work", str(tmp_path / "run")]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "no hold slack" in output.err


def test_nothing_printed_without_the_final_netlist(tmp_path, monkeypatch, capsys):
    stub_flow(monkeypatch)
    write_run(tmp_path / "run", netlist=None)
    arrivals = tmp_path / "arrivals.json"
    arrivals.write_text(json.dumps({"slow": {"done_ns": 3.4, "idle_ns": 5.1}, "fast": {"done_ns": 1.2, "idle_ns": 1.9}}))
    assert flow.main(["--arrivals", str(arrivals), "--work", str(tmp_path / "run")]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "cannot read the netlist" in output.err


# ------------------------------------------------------------------
# Netlist changes
# ------------------------------------------------------------------
# The synthesised case is written as Yosys writes it, the others as
# OpenROAD does. Nets are matched by the pins on them, not by name.
def changes(final):
    return flow.netlist_changes(flow.read_netlist(SYNTHESISED), flow.read_netlist(CASES / final))


def test_same_cells_no_change():
    assert changes("ctrl_flow_final.v") == 0


def test_port_buffer_counts_with_the_loads_it_moves():
    # the buffer, and the four cells whose RST_N input it takes over
    assert changes("ctrl_flow_buffered.v") == 5


def test_resized_cell_counts_once():
    assert changes("ctrl_flow_resized.v") == 1


def test_removed_buffer_counts_with_its_driver(tmp_path):
    text = (CASES / "ctrl_flow_final.v").read_text()
    path = tmp_path / "unbuffered.v"
    path.write_text(text.replace(" sky130_fd_sc_hd__buf_1 _5_ (.A(rwl_en),\n    .X(sae));\n", ""))
    # the buffer, and the flop whose output net loses it
    assert changes(path) == 2


def test_netlist_read_whole():
    netlist = flow.read_netlist(SYNTHESISED)
    assert sorted(netlist.ports) == ["A[0]", "A[1]", "CLK", "RST_N", "addr[0]", "addr[1]", "done", "rwl_en", "sae"]
    assert netlist.instances["read.flop"] == ("sky130_fd_sc_hd__dfrtp_1",
                                              {"CLK": "CLK", "D": "_0_", "Q": "rwl_en", "RESET_B": "clear_n"})
    assert netlist.instances["_2_"][1]["D"] == "A[0]"


def test_constants_open_pins_and_assigns(tmp_path):
    path = tmp_path / "tied.v"
    path.write_text("module zapsram8_ctrl (a, y, z);\n input a;\n output y;\n output z;\n"
                    " wire n1;\n assign z = n1;\n"
                    " sky130_fd_sc_hd__nand2_1 g1 (.A(a), .B(1'b1), .Y(n1));\n"
                    " sky130_fd_sc_hd__dfrbp_1 f1 (.CLK(a), .D(n1), .Q(y), .Q_N());\n"
                    "endmodule\n")
    netlist = flow.read_netlist(path)
    assert netlist.instances["g1"] == ("sky130_fd_sc_hd__nand2_1", {"A": "a", "B": "'1", "Y": netlist.ports["z"]})
    assert netlist.instances["f1"][1] == {"CLK": "a", "D": netlist.ports["z"], "Q": "y"}
    assert flow.netlist_changes(netlist, netlist) == 0


@pytest.mark.parametrize("text, message", [
    ("module other (a);\n input a;\nendmodule\n", "no module zapsram8_ctrl"),
    ("module zapsram8_ctrl (a);\n input a;\n", "ends inside module zapsram8_ctrl"),
    ("module zapsram8_ctrl (a);\n input a\nendmodule\n", "ends inside a statement"),
    ("module zapsram8_ctrl (a, y);\n input a;\n output y;\n"
     " sky130_fd_sc_hd__buf_1 b1 (.A({a, a}), .X(y));\nendmodule\n", "cannot read the connection"),
    ("module zapsram8_ctrl (a, y);\n input a;\n output y;\n"
     " sky130_fd_sc_hd__buf_1 b1 (.A(a), .A(a), .X(y));\nendmodule\n", "connected twice"),
    ("module zapsram8_ctrl (a, y);\n input a;\n output y;\n"
     " sky130_fd_sc_hd__buf_1 b1 (.A(a), .X(y));\n sky130_fd_sc_hd__buf_1 b1 (.A(a), .X(y));\nendmodule\n",
     "declared twice"),
])
def test_unreadable_netlist_fails(tmp_path, text, message):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    with pytest.raises(flow.FlowError, match=message):
        flow.read_netlist(path)


def test_absent_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read the netlist"):
        flow.read_netlist(tmp_path / "absent.v")


# ------------------------------------------------------------------
# Arrivals from block figures
# ------------------------------------------------------------------
def corner(scale, precharge_replica_ns=0.5):
    """A corner's parameters: a replica bitline of 20 fF over 1.0 V at
    100 uA takes 0.2 ns, and every delay scales with SCALE."""
    return {"ctrl_read_ns": 0.3 * scale, "ctrl_pre_ns": 0.4 * scale, "ctrl_write_ns": 0.3 * scale,
            "replica_wordline_ns": 0.4 * scale, "precharge_replica_ns": precharge_replica_ns * scale,
            "c_rbl_replica_ff": 20.0, "vdd_v": 1.5, "v_detect": 0.5, "i_cell_replica_ua": 100.0,
            "detector_ns": 0.5 * scale, "write_done_ns": 1.0 * scale, "idle_fall_ns": 0.4 * scale,
            "ctrl_clear_ns": 0.2 * scale, "idle_rise_read_ns": 0.6 * scale,
            "ctrl_write_clear_ns": 0.2 * scale, "idle_rise_write_ns": 0.5 * scale}


def test_core_returns_known_answer():
    read_done, write_done, idle_fall, idle_rise = flow.core_returns(corner(1.0))
    # precharge path 0.4 + 0.5 beats enable path 0.3 + 0.4
    assert read_done == pytest.approx(0.9 + 0.2 + 0.5)
    assert write_done == pytest.approx(1.3)
    assert idle_fall == pytest.approx(0.7)
    assert idle_rise == pytest.approx(max(1.6 + 0.8, 1.3 + 0.7))


def test_core_returns_enable_path_when_precharge_is_early():
    read_done, *_ = flow.core_returns(corner(1.0, precharge_replica_ns=0.1))
    assert read_done == pytest.approx(0.7 + 0.2 + 0.5)


def test_arrivals_take_latest_slow_and_earliest_fast():
    slow, fast = corner(2.0), corner(0.5)
    arrivals = flow.arrivals_from(slow, fast)
    assert arrivals["slow"]["done_ns"] == pytest.approx(max(1.8 + 0.2 + 1.0, 2.6))
    assert arrivals["fast"]["done_ns"] == pytest.approx(min(0.45 + 0.2 + 0.25, 0.65))
    assert arrivals["fast"]["idle_ns"] == pytest.approx(0.35)
    assert arrivals["slow"]["idle_ns"] > arrivals["slow"]["done_ns"]


def test_core_returns_missing_parameter_fails():
    parameters = corner(1.0)
    del parameters["detector_ns"]
    with pytest.raises(KeyError):
        flow.core_returns(parameters)
