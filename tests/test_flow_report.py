import subprocess
import sys
from argparse import Namespace
from pathlib import Path

import pytest

import flow_report
from flow_report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
TOOL = Path(__file__).resolve().parent.parent / "tools" / "flow_report.py"


def arguments(**changes):
    chosen = dict(
        route_log=CASES / "route.log",
        metrics=CASES / "metrics.json",
        powerdown_log=CASES / "powerdown.log",
        timing=[f"slow={CASES / 'timing_slow.log'}"],
        power=[f"slow={CASES / 'power_slow.json'}"],
        transistors=[f"ff_hot={CASES / 'transistors_ff_hot.log'}"],
        leakage_from="slow",
    )
    chosen.update(changes)
    return Namespace(**chosen)


def test_known_reports_give_their_figures():
    figures = dict(flow_report.figures(arguments()))
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(3049.905)
    assert figures["hold_slack_ns"] == pytest.approx(0.295)
    assert figures["leakage_nw"] == pytest.approx(109.0)
    assert figures["leakage_ff_hot_transistors_nw"] == pytest.approx(2634.15)
    assert figures["cell_count"] == 128
    assert figures["cell_area_um2"] == pytest.approx(2168.21)


def test_worst_corner_is_taken():
    timing = [f"slow={CASES / 'timing_slow.log'}", f"fast={CASES / 'timing_slow.log'}"]
    figures = dict(flow_report.figures(arguments(timing=timing)))
    assert figures["hold_slack_ns"] == pytest.approx(0.295)


def test_route_log_cut_short_fails():
    with pytest.raises(ReportError):
        flow_report.figures(arguments(route_log=CASES / "route_cut_short.log"))


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        flow_report.figures(arguments(timing=[f"slow={CASES / 'timing_garbled.log'}"]))


def test_power_report_cut_short_fails():
    with pytest.raises(ReportError):
        flow_report.figures(arguments(power=[f"slow={CASES / 'power_cut_short.json'}"]))


def test_transistor_deck_with_a_failed_measure_fails():
    with pytest.raises(ReportError):
        flow_report.figures(arguments(transistors=[f"ff_hot={CASES / 'transistors_failed.log'}"]))


def test_missing_report_fails():
    with pytest.raises(ReportError):
        flow_report.figures(arguments(metrics=CASES / "missing.json"))


def test_leakage_from_an_absent_corner_fails():
    with pytest.raises(ReportError):
        flow_report.figures(arguments(leakage_from="fast"))


def test_command_exits_non_zero_on_a_garbled_report():
    result = subprocess.run(
        [sys.executable, str(TOOL), "--route-log", str(CASES / "route.log"),
         "--metrics", str(CASES / "metrics.json"),
         "--powerdown-log", str(CASES / "powerdown.log"),
         "--timing", f"slow={CASES / 'timing_garbled.log'}",
         "--power", f"slow={CASES / 'power_slow.json'}", "--leakage-from", "slow"],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" in result.stderr
