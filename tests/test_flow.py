import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = (CASES / "flow_corners.rpt").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def top(setup_slow, hold_slow, setup_fast, hold_fast, violations):
    return {"setup_slack_ns_slow": setup_slow, "hold_slack_ns_slow": hold_slow,
            "setup_slack_ns_fast": setup_fast, "hold_slack_ns_fast": hold_fast,
            "route_violations": violations}


def test_corner_report_known_answer():
    figures = flow.parse_corners_report(CORNERS)
    assert figures["setup_slack_ns_slow"] == -1.63
    assert figures["hold_slack_ns_slow"] == 0.0812
    assert figures["setup_slack_ns_fast"] == 1.5025
    assert figures["hold_slack_ns_fast"] == 0.0517
    assert figures["cells"] == 16217
    assert figures["cell_area_um2"] == 201345.6
    assert figures["die_area_um2"] == 480012.3
    assert figures["power_mw_slow"] == 21.5
    assert figures["power_mw_fast"] == 34.25


@pytest.mark.parametrize("line", [
    "setup_slack_ns slow -1.6300", "hold_slack_ns fast 0.0517", "cells 16217", "power_mw slow 21.5000",
])
def test_corner_report_missing_figure_fails(line):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_corners_report(CORNERS.replace(line + "\n", ""))


def test_corner_report_without_closing_line_fails():
    with pytest.raises(flow.FlowError, match="closing line"):
        flow.parse_corners_report(CORNERS.replace("end\n", ""))


def test_empty_corner_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_corners_report("")


@pytest.mark.parametrize("old, new", [
    ("setup_slack_ns slow -1.6300", "setup_slack_ns slow -1.63x"),
    ("setup_slack_ns slow -1.6300", "setup_slack_ns slow nan"),
    ("hold_slack_ns fast 0.0517", "hold_slack_ns typical 0.0517"),
    ("cells 16217", "cells"),
    ("power_mw fast 34.2500", "power_fast 34.2500"),
])
def test_corner_report_garbled_line_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.parse_corners_report(CORNERS.replace(old, new))


def test_corner_report_figure_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_corners_report(CORNERS.replace("end\n", "setup_slack_ns slow 0.5000\nend\n"))


def test_untimed_slack_fails():
    # OpenSTA gives 1e30 where no path reaches the check
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_corners_report(CORNERS.replace("hold_slack_ns slow 0.0812", "hold_slack_ns slow 1000000000000000019884624838656.0000"))


def test_areas_out_of_order_fail():
    with pytest.raises(flow.FlowError, match="out of order"):
        flow.parse_corners_report(CORNERS.replace("die_area_um2 480012.3", "die_area_um2 100000.0"))


def test_constraint_warning_fails():
    report = CORNERS.replace("end\n", "check_setup Warning: There are 3 unconstrained endpoints.\nend\n")
    with pytest.raises(flow.FlowError, match="unconstrained"):
        flow.parse_corners_report(report)


def test_synchronous_input_without_delay_fails():
    report = CORNERS.replace("There is 1 input port", "There are 2 input ports").replace(
        "check_setup   reset_n\n", "check_setup   reset_n\ncheck_setup   write\n")
    with pytest.raises(flow.FlowError, match="write"):
        flow.parse_corners_report(report)


def test_missing_delay_count_disagreeing_with_list_fails():
    report = CORNERS.replace("There is 1 input port", "There are 2 input ports")
    with pytest.raises(flow.FlowError):
        flow.parse_corners_report(report)


def test_route_report_known_answer():
    assert flow.count_route_violations(DRC) == 3
    assert flow.count_route_violations("") == 0


def test_route_report_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(DRC.replace("violation type: Short", "violations: Short"))


@pytest.mark.parametrize("order", [("elam_rx", "elam_tx"), ("elam_tx", "elam_rx")])
def test_combine_takes_the_worse_top_in_either_order(order):
    tops = {"elam_rx": top(-1.63, 0.08, 1.50, 0.06, 2), "elam_tx": top(1.32, 0.02, 2.15, 0.11, 3)}
    combined = flow.combine({name: tops[name] for name in order})
    assert combined == {"setup_slack_slow_ns": -1.63, "setup_slack_fast_ns": 1.50,
                        "hold_slack_slow_ns": 0.02, "hold_slack_fast_ns": 0.06, "route_violations": 5}


def test_combine_without_tops_fails():
    with pytest.raises(flow.FlowError):
        flow.combine({})


def test_read_top_known_answer(tmp_path):
    (tmp_path / "6_corners.rpt").write_text(CORNERS)
    (tmp_path / "5_route_drc.rpt").write_text(DRC)
    figures = flow.read_top(tmp_path)
    assert figures["setup_slack_ns_slow"] == -1.63
    assert figures["route_violations"] == 3


@pytest.mark.parametrize("missing", ["6_corners.rpt", "5_route_drc.rpt"])
def test_read_top_missing_report_fails(tmp_path, missing):
    (tmp_path / "6_corners.rpt").write_text(CORNERS)
    (tmp_path / "5_route_drc.rpt").write_text(DRC)
    (tmp_path / missing).unlink()
    with pytest.raises(flow.FlowError, match=missing):
        flow.read_top(tmp_path)


def test_bench_without_flow_fails(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow.py"), "--dir", str(tmp_path / "run")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
