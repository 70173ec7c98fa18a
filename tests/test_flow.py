"""Figures of the routed control logic."""

import pytest

from rostra_lna import MeasurementError
from rostra_lna.flow import check_loops, main, route_violations, timing_slacks

from conftest import CASES

TIMING = (CASES / "flow_timing.log").read_text()
METRICS = (CASES / "flow_route.json").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


def test_known_report_gives_both_slacks():
    assert timing_slacks(TIMING) == {"setup_slack_ns": 6.7528, "hold_slack_ns": 0.1289}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("worst slack min 0.1289\n", ""), "no worst min"),
    (lambda text: text.replace("max 6.7528", "max INF"), "no path is timed"),
    (lambda text: text.replace("max 6.7528", "max 6.75x"), "not a number"),
    (lambda text: text + "worst slack max 1.0\n", "twice"),
    (lambda text: "", "no worst max"),
])
def test_garbled_timing_report_fails(change, message):
    with pytest.raises(MeasurementError, match=message):
        timing_slacks(change(TIMING))


def test_disabled_edges_other_than_loops_pass():
    check_loops(TIMING)
    check_loops("clock_hold B X constant B=0\nready$_DFF_PN0_ RESET_B Q timing_enable_preset_clear_arcs\n")


def test_broken_loop_fails():
    report = TIMING + "_084_ B Y loop\n_085_ A Y loop\n"
    with pytest.raises(MeasurementError, match="loop at _084_ B Y, _085_ A Y"):
        check_loops(report)


def test_clean_route_has_no_violations():
    assert route_violations(METRICS, "") == 0


def test_dirty_route_counts_the_report():
    dirty = METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 2')
    assert route_violations(dirty, DRC) == 2


@pytest.mark.parametrize("metrics, drc, message", [
    (METRICS, DRC, "0 violations, the DRC report lists 2"),
    (METRICS.replace('"detailedroute__route__drc_errors":', '"drc":'), "", "no detailedroute__route__drc_errors"),
    (METRICS.replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": "0"'), "", "not a count"),
    (METRICS[:-20], "", "not JSON"),
])
def test_garbled_route_report_fails(metrics, drc, message):
    with pytest.raises(MeasurementError, match=message):
        route_violations(metrics, drc)


def test_missing_flow_run_prints_no_figure(tmp_path, capsys):
    assert main([str(tmp_path / "flow"), "--log", str(tmp_path / "timing.log")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6_final.odb: not found" in captured.err
