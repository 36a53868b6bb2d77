"""measure/seq_flow.py on reports and metrics of the sequencer's flow."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import seq_flow  # noqa: E402
from conftest import fails, figures  # noqa: E402
from wrdata import InputError  # noqa: E402

SCRIPT = ROOT / "measure" / "seq_flow.py"
CASES = ROOT / "tests" / "cases" / "seq_flow"


def make_run(folder, corners="corners_slow_first.rpt", finish="finish.json", route="route.json"):
    """An ORFS work folder holding the three files that the script reads."""
    for case, place in [(corners, seq_flow.CORNER_REPORT), (finish, seq_flow.FINISH_METRICS),
                        (route, seq_flow.ROUTE_METRICS)]:
        (folder / place).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / place)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def set_metric(path, name, value):
    metrics = json.loads(path.read_text())
    metrics[name] = value
    path.write_text(json.dumps(metrics))


# setup is worst at the slow corner and hold at the fast one, so taking either check from the
# wrong corner, or from whichever section comes first or last, gives another figure
@pytest.mark.parametrize("corners", ["corners_slow_first.rpt", "corners_fast_first.rpt"])
def test_worst_over_corners(tmp_path, corners):
    run = make_run(tmp_path, corners=corners)
    assert seq_flow.figures(run) == [
        ("worst_setup_ns", 6.3036),
        ("worst_hold_ns", 0.2016),
        ("route_violations", 0),
    ]


def test_route_violations_are_the_last_iteration(tmp_path):
    run = make_run(tmp_path, route="route_shorts.json")
    assert dict(seq_flow.figures(run))["route_violations"] == 3


def test_printed_figures(tmp_path, run_script):
    result = run_script(SCRIPT, "--dir", make_run(tmp_path))
    assert figures(result) == {"worst_setup_ns": 6.3036, "worst_hold_ns": 0.2016,
                               "route_violations": 0}


def test_bad_run_prints_nothing(tmp_path, run_script):
    assert "missing" in fails(run_script(SCRIPT, "--dir", tmp_path))


@pytest.mark.parametrize("place", [seq_flow.CORNER_REPORT, seq_flow.FINISH_METRICS,
                                   seq_flow.ROUTE_METRICS])
def test_missing_file(tmp_path, place):
    run = make_run(tmp_path)
    (run / place).unlink()
    with pytest.raises(InputError, match="missing"):
        seq_flow.figures(run)


@pytest.mark.parametrize("old, new, message", [
    ("clk                                     0.2016", "clk                                     0.2O16", "unread line"),
    ("corner fast hold", "corner fast hold time", "unread line"),
    ("corner fast hold", "corner typ hold", "unknown section"),
    ("corner fast hold", "corner slow hold", "given twice"),
    ("clk                                     0.2016\n", "No paths found.\n", "unread line"),
])
def test_garbled_corner_report(tmp_path, old, new, message):
    run = make_run(tmp_path)
    edit(run / seq_flow.CORNER_REPORT, old, new)
    with pytest.raises(InputError, match=message):
        seq_flow.figures(run)


def test_corner_without_hold(tmp_path):
    run = make_run(tmp_path)
    report = run / seq_flow.CORNER_REPORT
    report.write_text(report.read_text().split("corner fast hold")[0])
    with pytest.raises(InputError, match="no hold slack at the fast corner"):
        seq_flow.figures(run)


def test_empty_corner_report(tmp_path):
    run = make_run(tmp_path)
    (run / seq_flow.CORNER_REPORT).write_text("")
    with pytest.raises(InputError, match="no setup slack"):
        seq_flow.figures(run)


# the hold figure of the slow corner in place of the worst, as a corner mix-up would give
def test_metrics_disagree(tmp_path):
    run = make_run(tmp_path)
    set_metric(run / seq_flow.FINISH_METRICS, "finish__timing__hold__ws", 0.669412)
    with pytest.raises(InputError, match="worst hold slack"):
        seq_flow.figures(run)


@pytest.mark.parametrize("place, name, value, message", [
    (seq_flow.FINISH_METRICS, "finish__timing__setup__ws", "6.30359", "not a number"),
    (seq_flow.FINISH_METRICS, "finish__timing__hold__ws", None, "not a number"),
    (seq_flow.ROUTE_METRICS, "detailedroute__route__drc_errors", -1, "not a count"),
    (seq_flow.ROUTE_METRICS, "detailedroute__route__drc_errors", 2.5, "not a count"),
    (seq_flow.ROUTE_METRICS, "detailedroute__route__drc_errors", True, "not a number"),
])
def test_bad_metric(tmp_path, place, name, value, message):
    run = make_run(tmp_path)
    set_metric(run / place, name, value)
    with pytest.raises(InputError, match=message):
        seq_flow.figures(run)


def test_missing_metric(tmp_path):
    run = make_run(tmp_path)
    edit(run / seq_flow.ROUTE_METRICS, '"detailedroute__route__drc_errors": 0,', "")
    with pytest.raises(InputError, match="no metric detailedroute__route__drc_errors"):
        seq_flow.figures(run)


def test_cut_metrics(tmp_path):
    run = make_run(tmp_path)
    path = run / seq_flow.FINISH_METRICS
    path.write_text(path.read_text()[:200])
    with pytest.raises(InputError, match="not JSON"):
        seq_flow.figures(run)
