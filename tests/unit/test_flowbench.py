import itertools
from pathlib import Path

import pytest

from electrolane import flowbench

CASES = Path(__file__).resolve().parents[1] / "cases"


def case(name):
    return (CASES / name).read_text()


def paths(report):
    """The report's paths, each with the blank lines that follow it."""
    blocks = report.split("Startpoint:")
    return [blocks[0]] + ["Startpoint:" + block for block in blocks[1:]]


# ROUTE VIOLATIONS

def test_violations_are_the_report_entries_the_router_counted():
    assert flowbench.route_violations(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_a_clean_route_has_an_empty_report():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flowbench.route_violations("", log) == 0


def test_a_report_that_disagrees_with_the_router_fails():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 6.")
    with pytest.raises(flowbench.FlowError):
        flowbench.route_violations(case("flow_route_drc.rpt"), log)


def test_an_empty_report_after_a_route_with_violations_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.route_violations("", case("flow_route.log"))


def test_a_log_without_a_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flowbench.FlowError):
        flowbench.route_violations(case("flow_route_drc.rpt"), log)


def test_a_garbled_report_line_fails():
    report = case("flow_route_drc.rpt") + "violations truncated here\n"
    with pytest.raises(flowbench.FlowError):
        flowbench.route_violations(report, case("flow_route.log"))


# SLACK

def test_worst_setup_slack_of_three_groups():
    assert flowbench.worst_slack(case("flow_setup_slow.rpt"), "max", "slow") == pytest.approx(0.443)


def test_worst_hold_slack_of_three_groups():
    assert flowbench.worst_slack(case("flow_hold_fast.rpt"), "min", "fast") == pytest.approx(0.070)


def test_the_worst_is_found_in_any_order():
    for name, path_type, corner, worst in (("flow_setup_slow.rpt", "max", "slow", 0.443),
                                           ("flow_hold_fast.rpt", "min", "fast", 0.070)):
        blocks = paths(case(name))
        for order in itertools.permutations(blocks[1:]):
            report = blocks[0] + "".join(order)
            assert flowbench.worst_slack(report, path_type, corner) == pytest.approx(worst)


def test_a_negative_slack_keeps_its_sign():
    report = case("flow_setup_slow.rpt").replace("1.288   slack (MET)", "-1.288   slack (VIOLATED)")
    assert flowbench.worst_slack(report, "max", "slow") == pytest.approx(-1.288)


def test_a_report_of_the_other_path_type_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slack(case("flow_hold_fast.rpt"), "max", "fast")


def test_a_report_of_the_other_corner_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slack(case("flow_setup_slow.rpt"), "max", "fast")


def test_a_path_without_its_slack_fails():
    report = case("flow_setup_slow.rpt").replace("0.692   slack (MET)", "")
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slack(report, "max", "slow")


def test_a_garbled_slack_fails():
    report = case("flow_setup_slow.rpt").replace("0.692   slack (MET)", "0.6q2   slack (MET)")
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slack(report, "max", "slow")


def test_no_paths_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slack("No paths found.\n", "max", "slow")
    with pytest.raises(flowbench.FlowError):
        flowbench.worst_slack("", "min", "fast")


# POWER AND AREA

def test_total_power_in_watts():
    assert flowbench.total_power(case("flow_power_slow.rpt")) == pytest.approx(1.02e-2)


def test_a_power_report_without_its_total_fails():
    report = "\n".join(line for line in case("flow_power_slow.rpt").splitlines() if not line.startswith("Total"))
    with pytest.raises(flowbench.FlowError):
        flowbench.total_power(report)


def test_figures_are_read_by_name():
    values = flowbench.figures("cells = 3467\ncell_area_um2 = 71117.2\n", ["cells", "cell_area_um2"])
    assert values == {"cells": 3467, "cell_area_um2": 71117.2}


def test_missing_or_garbled_figures_fail():
    with pytest.raises(flowbench.FlowError):
        flowbench.figures("cells = 3467\n", ["cells", "cell_area_um2"])
    with pytest.raises(flowbench.FlowError):
        flowbench.figures("cells = 3467\ncell_area_um2 = many\n", ["cells", "cell_area_um2"])


def test_annotation_passes_only_with_every_net_annotated():
    flowbench.check_annotation("unannotated_nets = 0\npartially_annotated_drivers = 0\n")
    for text in ("unannotated_nets = 0\npartially_annotated_drivers = 16\n",
                 "unannotated_nets = 2\npartially_annotated_drivers = 0\n",
                 "unannotated_nets = 0\n"):
        with pytest.raises(flowbench.FlowError):
            flowbench.check_annotation(text)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flowbench.FlowError):
        flowbench.read(tmp_path / "setup_slow.rpt")


# POWER GRID
# The unconnected cases come from check_power_grid on the TX's filled layout, one with a
# floating Metal5 box added to VDD, one with a buffer moved half a row off its rails.

def test_a_connected_net_has_nothing_unconnected():
    assert flowbench.grid_unconnected(case("flow_grid_connected.log"), "VSS") == ([], [])


def test_unconnected_shapes_and_instances_are_counted():
    shapes, instances = flowbench.grid_unconnected(case("flow_grid_unconnected_instance.log"), "VDD")
    assert len(shapes) == 3
    assert shapes[0] == "Metal1 at (98.690, 23.680) um"
    assert instances == ["input170/VDD at (98.850, 24.402) um"]
    shapes, instances = flowbench.grid_unconnected(case("flow_grid_floating_stripe.log"), "VDD")
    assert shapes == ["Metal5 at (158.832, 158.832) um"]
    assert instances == []


def test_a_report_on_another_net_fails():
    with pytest.raises(flowbench.FlowError):
        flowbench.grid_unconnected(case("flow_grid_connected.log"), "VDD")
    with pytest.raises(flowbench.FlowError):
        flowbench.grid_unconnected(case("flow_grid_floating_stripe.log"), "VSS")


def test_a_garbled_missing_or_verdictless_grid_check_fails(tmp_path):
    connected = case("flow_grid_connected.log")
    shape = case("flow_grid_floating_stripe.log").splitlines()[0]
    cut = "\n".join(case("flow_grid_unconnected_instance.log").splitlines()[:-1])
    for log, net, reason in (
            (case("flow_grid_garbled.log"), "VDD", "unparsed line"),
            ("", "VDD", "0 verdicts"),
            (cut, "VDD", "0 verdicts"),
            (connected.replace("connected.", "connected"), "VSS", "unparsed line"),
            (connected * 2, "VSS", "2 verdicts"),
            (shape.replace("VDD", "VSS") + "\n" + connected, "VSS", "calls them connected"),
            (case("flow_grid_floating_stripe.log").replace(shape, ""), "VDD", "nothing unconnected"),
            (connected + "[ERROR PSM-0028] Cannot find net VSS in the design.\n", "VSS", "unparsed line")):
        with pytest.raises(flowbench.FlowError, match=reason):
            flowbench.grid_unconnected(log, net)


def test_grid_logs_are_read_by_net(tmp_path):
    (tmp_path / "grid_VDD.log").write_text(case("flow_grid_floating_stripe.log"))
    (tmp_path / "grid_VSS.log").write_text(case("flow_grid_connected.log"))
    (tmp_path / "setup_slow.rpt").write_text(case("flow_setup_slow.rpt"))
    logs = flowbench.grid_logs(tmp_path)
    assert logs == {"VDD": case("flow_grid_floating_stripe.log"), "VSS": case("flow_grid_connected.log")}
    (tmp_path / "grid_VDD.log").unlink()
    with pytest.raises(flowbench.FlowError, match="el_rx_top: the grid check covered VSS where"):
        flowbench.check_grid(flowbench.grid_logs(tmp_path), "el_rx_top", ["VDD", "VSS"])


def test_the_grid_passes_only_with_both_nets_connected():
    connected = {net: case("flow_grid_connected.log").replace("VSS", net) for net in ("VDD", "VSS")}
    assert flowbench.check_grid(connected, "el_rx_top", ["VDD", "VSS"]) == 0
    for net, name in (("VDD", "flow_grid_floating_stripe.log"), ("VDD", "flow_grid_unconnected_instance.log"),
                      ("VSS", "flow_grid_floating_stripe.log")):
        logs = dict(connected, **{net: case(name).replace("VDD", net)})
        with pytest.raises(flowbench.FlowError, match=f"el_rx_top: .* on {net}, the first"):
            flowbench.check_grid(logs, "el_rx_top", ["VDD", "VSS"])


def test_a_grid_check_of_other_nets_fails():
    connected = {net: case("flow_grid_connected.log").replace("VSS", net) for net in ("VDD", "VSS", "VDDIO")}
    for logs in ({"VDD": connected["VDD"]}, {}, connected):
        with pytest.raises(flowbench.FlowError, match="el_tx_top"):
            flowbench.check_grid(logs, "el_tx_top", ["VDD", "VSS"])


def test_a_garbled_check_names_the_top_and_net():
    logs = {"VDD": case("flow_grid_garbled.log"), "VSS": case("flow_grid_connected.log")}
    with pytest.raises(flowbench.FlowError, match="el_tx_top: .*grid check of VDD"):
        flowbench.check_grid(logs, "el_tx_top", ["VDD", "VSS"])


def test_supply_nets_come_from_the_platform_settings():
    assert flowbench.supply_nets("VDD 1.2", "VSS 0.0") == ["VDD", "VSS"]
    assert flowbench.supply_nets("VDD1 1.8 VDD2 1.2", "VSS 0") == ["VDD1", "VDD2", "VSS"]
    for settings in (("VDD", "VSS 0.0"), ("VDD 1.2", ""), ("VDD high", "VSS 0.0")):
        with pytest.raises(flowbench.FlowError):
            flowbench.supply_nets(*settings)


# BOTH TOPS

def test_tops_add_violations_and_keep_the_worst_slack_in_either_order():
    names = [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in ("slow", "fast")]
    tx = dict({name: 0.5 for name in names}, route_violations=1, grid_unconnected_shapes=0)
    rx = dict({name: 0.2 for name in names}, route_violations=2, grid_unconnected_shapes=4)
    rx["hold_slack_fast_ns"] = 0.9
    for order in ({"tx": tx, "rx": rx}, {"rx": rx, "tx": tx}):
        combined = flowbench.combine(order)
        assert combined["route_violations"] == 3
        assert combined["grid_unconnected_shapes"] == 4
        assert combined["setup_slack_slow_ns"] == 0.2
        assert combined["hold_slack_fast_ns"] == 0.5
        assert combined["derate_pct"] == 5


def test_the_flow_leaves_an_outer_makes_flags(monkeypatch):
    monkeypatch.setenv("MAKEFLAGS", "-j2 --jobserver-auth=fifo:/tmp/x")
    monkeypatch.setenv("MFLAGS", "-j2")
    monkeypatch.setenv("MAKELEVEL", "1")
    env = flowbench.flow_environment(TMPDIR="/tmp")
    assert not {"MAKEFLAGS", "MFLAGS", "MAKELEVEL"} & set(env)
    assert env["TMPDIR"] == "/tmp"
    assert env["PATH"]


def test_a_failed_top_fails_the_bench_whichever_it_is(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in ("slow", "fast")]
    for failing in flowbench.TOPS:
        def timed_top(top, work, failing=failing):
            if top == failing:
                raise flowbench.FlowError(f"the flow of {top} exited 2")
            return dict({name: 0.3 for name in names}, route_violations=0, grid_unconnected_shapes=0)
        monkeypatch.setattr(flowbench, "timed_top", timed_top)
        assert flowbench.main() == 1
        captured = capsys.readouterr()
        assert f"the flow of {failing} exited 2" in captured.err
        assert "route_violations =" not in captured.out


def test_both_tops_pass_into_the_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    names = [f"{kind}_slack_{corner}_ns" for kind in ("setup", "hold") for corner in ("slow", "fast")]
    values = {"el_tx_top": 0.4, "el_rx_top": -0.1}
    monkeypatch.setattr(flowbench, "timed_top",
                        lambda top, work: dict({name: values[top] for name in names}, route_violations=1,
                                               grid_unconnected_shapes=0))
    assert flowbench.main() == 0
    out = capsys.readouterr().out
    assert "route_violations = 2" in out
    assert "grid_unconnected_shapes = 0" in out
    assert "setup_slack_slow_ns = -0.100" in out
