# =============================================================================
# test_flow.py          flow figures from reports with known answers
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def case(name):
    return str(CASES / name)


def run(capsys, *arguments):
    status = figures.main(list(arguments))
    return status, capsys.readouterr().out


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

# The slow corner holds the worst setup slack and the fast one the worst hold
# slack, so a swapped pair, a best-of or a lost sign each give another answer.
@pytest.mark.parametrize("order", [("flow_slow.rpt", "flow_fast.rpt"),
                                   ("flow_fast.rpt", "flow_slow.rpt")])
def test_worst_over_corners(order):
    reports = [figures.corner_slacks(Path(case(name)).read_text()) for name in order]
    assert figures.worst_slacks(reports) == pytest.approx((-0.12, 0.07))


def test_one_corner():
    text = Path(case("flow_slow.rpt")).read_text()
    assert figures.corner_slacks(text) == ("slow", pytest.approx(-0.12), pytest.approx(0.35))


def test_garbled_slack_fails():
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(Path(case("flow_garbled.rpt")).read_text())


def test_unconstrained_corner_fails():
    with pytest.raises(figures.ReportError):
        figures.corner_slacks(Path(case("flow_unconstrained.rpt")).read_text())


def test_missing_corner_fails():
    reports = [figures.corner_slacks(Path(case("flow_slow.rpt")).read_text())]
    with pytest.raises(figures.ReportError, match="fast"):
        figures.worst_slacks(reports)


def test_repeated_corner_fails():
    report = figures.corner_slacks(Path(case("flow_slow.rpt")).read_text())
    with pytest.raises(figures.ReportError):
        figures.worst_slacks([report, report])


# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------

def test_clean_route():
    log = Path(case("flow_route_clean.log")).read_text()
    assert figures.route_violations(log, Path(case("flow_route_clean.rpt")).read_text()) == 0


def test_violations_left():
    log = Path(case("flow_route_dirty.log")).read_text()
    assert figures.route_violations(log, Path(case("flow_route_dirty.rpt")).read_text()) == 2


def test_log_and_report_disagree():
    log = Path(case("flow_route_dirty.log")).read_text()
    with pytest.raises(figures.ReportError):
        figures.route_violations(log, Path(case("flow_route_clean.rpt")).read_text())


def test_route_without_count_fails():
    log = Path(case("flow_route_crashed.log")).read_text()
    with pytest.raises(figures.ReportError):
        figures.route_violations(log, "")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_prints_three_figures(capsys):
    status, out = run(capsys,
                      "--route-log", case("flow_route_clean.log"),
                      "--drc-report", case("flow_route_clean.rpt"),
                      "--timing", case("flow_fast.rpt"), case("flow_slow.rpt"))
    assert status == 0
    assert out.splitlines() == ["route_violations = 0",
                                "setup_slack_ns = -0.1200",
                                "hold_slack_ns = 0.0700"]


def test_missing_report_fails(capsys, tmp_path):
    status, out = run(capsys,
                      "--route-log", case("flow_route_clean.log"),
                      "--drc-report", case("flow_route_clean.rpt"),
                      "--timing", case("flow_slow.rpt"), str(tmp_path / "fast.rpt"))
    assert status != 0
    assert out == ""


def test_missing_corner_exits_nonzero(capsys):
    status, out = run(capsys,
                      "--route-log", case("flow_route_clean.log"),
                      "--drc-report", case("flow_route_clean.rpt"),
                      "--timing", case("flow_slow.rpt"))
    assert status != 0
    assert out == ""


def test_garbled_report_exits_nonzero(capsys):
    status, out = run(capsys,
                      "--route-log", case("flow_route_clean.log"),
                      "--drc-report", case("flow_route_clean.rpt"),
                      "--timing", case("flow_garbled.rpt"), case("flow_fast.rpt"))
    assert status != 0
    assert out == ""
