import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow" / "wake_sequencer"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(FLOW))
import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_routed_sequencer():
    found = figures.figures("", case("sequencer_timing_slow.rpt"), case("sequencer_timing_fast.rpt"))
    assert found == {
        "route_violations": 0,
        "setup_slack_ns": 2.0294,
        "hold_slack_ns": 0.1406,
        "setup_slack_slow_ns": 2.0294,
        "setup_slack_fast_ns": 2.5209,
        "hold_slack_slow_ns": 0.5865,
        "hold_slack_fast_ns": 0.1406,
    }


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worse_corner_in_either_order(order):
    first, second = (case(f"sequencer_timing_{name}.rpt") for name in order)
    found = figures.figures("", first, second)
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (2.0294, 0.1406)


@pytest.mark.parametrize("order", [("tight", "fast"), ("fast", "tight")])
def test_violated_slack_keeps_its_sign(order):
    first, second = (case(f"sequencer_timing_{name}.rpt") for name in order)
    found = figures.figures("", first, second)
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (-3.1648, -0.1635)


def test_router_violations_counted():
    assert figures.route_violations(case("sequencer_route_drc_moved.rpt")) == 8


@pytest.mark.parametrize("drc, slow", [
    ("sequencer_route_drc_truncated.rpt", "sequencer_timing_slow.rpt"),
    ("sequencer_route_drc_moved.rpt", "sequencer_timing_truncated.rpt"),
    ("sequencer_route_drc_moved.rpt", "sequencer_timing_setup_only.rpt"),
    ("sequencer_timing_slow.rpt", "sequencer_timing_slow.rpt"),
    ("sequencer_route_drc_moved.rpt", "sequencer_route_drc_moved.rpt"),
])
def test_garbled_report_fails(drc, slow):
    with pytest.raises(figures.ReportError):
        figures.figures(case(drc), case(slow), case("sequencer_timing_fast.rpt"))


def run_script(drc, slow, fast):
    return subprocess.run(
        [sys.executable, str(FLOW / "figures.py"), "--drc", drc, "--slow", slow, "--fast", fast],
        capture_output=True, text=True)


def test_missing_report_prints_no_figure(tmp_path):
    result = run_script(str(tmp_path / "5_route_drc.rpt"),
                        str(CASES / "sequencer_timing_slow.rpt"), str(CASES / "sequencer_timing_fast.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


def test_script_prints_figures(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    result = run_script(str(drc), str(CASES / "sequencer_timing_fast.rpt"), str(CASES / "sequencer_timing_slow.rpt"))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[:3] == ["route_violations = 0", "setup_slack_ns = 2.0294", "hold_slack_ns = 0.1406"]
    assert all(" = " in line for line in lines)


def test_empty_timing_report_fails(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    empty = tmp_path / "timing_slow.rpt"
    empty.write_text("")
    result = run_script(str(drc), str(empty), str(CASES / "sequencer_timing_fast.rpt"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no setup path" in result.stderr
