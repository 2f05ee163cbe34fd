"""Flow script's report readers on known excerpts."""

from pathlib import Path

import pytest

from naicap import flow
from naicap.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slack_of_one_path():
    assert flow.worst_slack(case("setup_met.rpt"), "setup") == pytest.approx(3.688)


@pytest.mark.parametrize("order", [("setup_met.rpt", "setup_violated.rpt"),
                                   ("setup_violated.rpt", "setup_met.rpt")])
def test_worst_slack_in_either_order(order):
    text = "\n\n".join(case(name) for name in order)
    assert flow.worst_slack(text, "setup") == pytest.approx(-0.412)


def test_report_without_a_path_fails():
    with pytest.raises(FlowError, match="no path"):
        flow.worst_slack("No paths found.\n", "hold")


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow.worst_slack("", "hold")


def test_garbled_slack_fails():
    text = case("setup_met.rpt").replace("3.688   slack (MET)", "3.6#8   slack (MET)")
    with pytest.raises(FlowError, match="unparsed"):
        flow.worst_slack(text, "setup")


def test_cut_slack_fails():
    text = case("setup_met.rpt").replace("3.688   slack (MET)", "slack (MET)")
    with pytest.raises(FlowError, match="unparsed"):
        flow.worst_slack(text, "setup")


@pytest.mark.parametrize("slacks", [{"slow": (3.1, 0.4), "fast": (4.2, 0.1)},
                                    {"fast": (4.2, 0.1), "slow": (3.1, 0.4)}])
def test_worst_over_corners_in_either_order(slacks):
    assert flow.worst_over_corners(slacks) == (3.1, 0.1)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst_over_corners({})


def test_clean_route():
    assert flow.route_violations(case("route_clean.log"), "") == 0


def test_route_with_violations():
    log = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = 2.")
    assert flow.route_violations(log, case("drc_open.rpt")) == 2


def test_route_log_and_report_disagree():
    with pytest.raises(FlowError, match="logged 0"):
        flow.route_violations(case("route_clean.log"), case("drc_open.rpt"))


def test_unfinished_route_fails():
    log = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(FlowError, match="did not complete"):
        flow.route_violations(log, "")


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        flow.route_violations(log, "")


def test_garbled_drc_report_fails():
    log = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = 2.")
    with pytest.raises(FlowError, match="unparsed"):
        flow.route_violations(log, "spacing on Metal3\n" + case("drc_open.rpt"))


def test_design_figures():
    figures = flow.design_figures(case("metrics.json"))
    assert figures == {"core_area_um2": pytest.approx(9765.1),
                       "die_area_um2": pytest.approx(18154.9), "cells": 170}


def test_metrics_without_core_area_fail():
    text = case("metrics.json").replace("finish__design__core__area", "finish__design__core__util")
    with pytest.raises(FlowError):
        flow.design_figures(text)


def test_garbled_metrics_fail():
    with pytest.raises(FlowError):
        flow.design_figures(case("metrics.json")[:40])


def test_check_setup_problems():
    assert flow.setup_problems("\n") == []
    assert flow.setup_problems("Warning: There is 1 input port missing set_input_delay.\n  RSTN\n") == [
        "Warning: There is 1 input port missing set_input_delay.", "  RSTN"]


def test_missing_timing_report_fails(tmp_path, monkeypatch):
    results = tmp_path / "results"
    results.mkdir()
    for name in ("6_final.odb", "6_final.spef"):
        (results / name).write_text("stand-in\n")
    monkeypatch.setattr(flow, "WORK", tmp_path)
    monkeypatch.setattr(flow, "run_logged", lambda *args, **kwargs: None)
    with pytest.raises(FlowError, match="missing"):
        flow.time_corner("slow", ["slow.lib"], results, {})


def test_missing_rtl_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow, "RTL", tmp_path / "naicap_ctrl.sv")
    monkeypatch.setattr(flow, "WORK", tmp_path / "work")
    assert flow.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err


def timed_corner(tmp_path, monkeypatch, reports):
    """time_corner on stand-in reports, with OpenROAD left out."""
    results = tmp_path / "results"
    results.mkdir()
    for name in ("6_final.odb", "6_final.spef"):
        (results / name).write_text("stand-in\n")
    monkeypatch.setattr(flow, "WORK", tmp_path)

    def write_reports(command, log, environment):
        folder = Path(environment["NAICAP_REPORTS"])
        for name, text in reports.items():
            (folder / name).write_text(text)

    monkeypatch.setattr(flow, "run_logged", write_reports)
    return flow.time_corner("slow", ["slow.lib"], results, {})


def test_sdo_slack_from_its_own_reports(tmp_path, monkeypatch):
    reports = {"check_setup.rpt": "", "setup.rpt": case("setup_met.rpt"),
               "hold.rpt": case("setup_met.rpt"), "electrical.rpt": "",
               "sdo_setup.rpt": case("setup_violated.rpt"), "sdo_hold.rpt": case("setup_met.rpt")}
    setup, hold, electrical, sdo = timed_corner(tmp_path, monkeypatch, reports)
    assert sdo == (flow.worst_slack(case("setup_violated.rpt"), "setup"),
                   flow.worst_slack(case("setup_met.rpt"), "setup"))
    assert sdo[0] < 0 < sdo[1]


def test_sdo_without_a_path_fails(tmp_path, monkeypatch):
    reports = {"check_setup.rpt": "", "setup.rpt": case("setup_met.rpt"),
               "hold.rpt": case("setup_met.rpt"), "electrical.rpt": "",
               "sdo_setup.rpt": "No paths found.\n", "sdo_hold.rpt": case("setup_met.rpt")}
    with pytest.raises(FlowError, match="SDO setup"):
        timed_corner(tmp_path, monkeypatch, reports)
