import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_figures(timing, route_drc="flow_route_drc_clean.rpt", layout_drc="flow_layout_drc_clean.lyrdb"):
    result = subprocess.run(
        [sys.executable, os.path.join(ROOT, "flow", "figures.py"), timing, route_drc, layout_drc],
        cwd=CASES,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_known_reports():
    result, figures = run_figures("flow_timing_slow_worse.log", "flow_route_drc_two.rpt", "flow_layout_drc_one.lyrdb")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["setup_slack_ns"] == pytest.approx(12.5, abs=1e-3)
    assert figures["hold_slack_ns"] == pytest.approx(0.15, abs=1e-3)
    assert figures["setup_slack_fast_ns"] == pytest.approx(30.25, abs=1e-3)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.8, abs=1e-3)
    assert figures["router_drc_violations"] == 2
    assert figures["klayout_drc_violations"] == 1
    assert figures["antenna_violations"] == 3
    assert figures["route_violations"] == 6


# the same slacks with the corners swapped
def test_worst_corner_either_way():
    result, figures = run_figures("flow_timing_fast_worse.log")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["setup_slack_ns"] == pytest.approx(12.5, abs=1e-3)
    assert figures["hold_slack_ns"] == pytest.approx(0.15, abs=1e-3)
    assert figures["setup_slack_slow_ns"] == pytest.approx(30.25, abs=1e-3)
    assert figures["route_violations"] == 0


def test_negative_slack_keeps_its_sign():
    result, figures = run_figures("flow_timing_negative.log")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["setup_slack_ns"] == pytest.approx(-0.4, abs=1e-3)
    assert figures["hold_slack_ns"] == pytest.approx(-0.03, abs=1e-3)


@pytest.mark.parametrize(
    "timing, route_drc, layout_drc, message",
    [
        ("flow_timing_no_fast_hold.log", "flow_route_drc_clean.rpt", "flow_layout_drc_clean.lyrdb", "no hold slack at fast"),
        ("flow_timing_garbled.log", "flow_route_drc_clean.rpt", "flow_layout_drc_clean.lyrdb", "unreadable setup slack"),
        ("flow_timing_unconstrained.log", "flow_route_drc_clean.rpt", "flow_layout_drc_clean.lyrdb", "no constrained setup path"),
        ("flow_timing_no_antenna.log", "flow_route_drc_clean.rpt", "flow_layout_drc_clean.lyrdb", "no antenna check"),
        ("flow_timing_absent.log", "flow_route_drc_clean.rpt", "flow_layout_drc_clean.lyrdb", "No such file"),
        ("flow_timing_slow_worse.log", "flow_route_drc_absent.rpt", "flow_layout_drc_clean.lyrdb", "No such file"),
        ("flow_timing_slow_worse.log", "flow_route_drc_clean.rpt", "flow_layout_drc_truncated.lyrdb", "unreadable KLayout report"),
        ("flow_timing_slow_worse.log", "flow_route_drc_clean.rpt", "flow_route_drc_two.rpt", "unreadable KLayout report"),
    ],
)
def test_missing_or_garbled_report_fails(timing, route_drc, layout_drc, message):
    result, figures = run_figures(timing, route_drc, layout_drc)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stdout
