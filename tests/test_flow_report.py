# ----------------------------------------------------------------------------
# test_flow_report.py  slack and violation reading of the flow
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

from flow_report import ReportError, corner_slack, figures, main, route_violations  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
SLOW = CASES / "timing_slow.rpt"
FAST = CASES / "timing_fast.rpt"
ROUTE = CASES / "route.log"


def edited(tmp_path, source, old, new, name="edited.rpt"):
    text = source.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------ known answers

def test_corner_slack_of_each_report():
    assert corner_slack(SLOW) == (18.5951, 0.5585)
    assert corner_slack(FAST) == (19.3924, 0.1439)


def test_route_violations_after_the_last_iteration():
    # the router saw 17, then 1, then 0 violations
    assert route_violations(ROUTE) == 0


def test_route_violations_left_at_the_end(tmp_path):
    path = edited(tmp_path, ROUTE, "Number of violations = 0.", "Number of violations = 3.", "route.log")
    assert route_violations(path) == 3


def test_printed_figures(capsys):
    main(["--route", str(ROUTE), "--timing", str(SLOW), str(FAST)])
    assert capsys.readouterr().out.splitlines() == ["setup_slack_ns = 18.5951", "hold_slack_ns = 0.1439",
                                                     "route_violations = 0"]


# ------------------------------------------------------------------ worst corner

@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worst_of_two_corners_in_either_order(order):
    # setup is worst at the slow corner and hold at the fast one
    assert figures(list(order), ROUTE) == (18.5951, 0.1439, 0)


@pytest.mark.parametrize("first_is_worse", [True, False])
def test_negative_slack_is_the_worst(tmp_path, first_is_worse):
    failing = edited(tmp_path, FAST, "worst slack max 19.3924", "worst slack max -0.0200")
    reports = [failing, SLOW] if first_is_worse else [SLOW, failing]
    assert figures(reports, ROUTE)[0] == -0.02


# ------------------------------------------------------------------ missing or garbled

@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.1439", ""),
    ("worst slack max 19.3924", ""),
    ("worst slack min 0.1439", "worst slack min INF"),
    ("worst slack min 0.1439", "worst slack min 0.14x9"),
    ("worst slack max 19.3924", "worst slack max 19.3924\nworst slack max 19.3924"),
    (" time 1ns", " time 1ps"),
    ("Startpoint: l[3]", "[ERROR STA-0164] clockpipe_correction.sdc line 31, unknown keyword.\nStartpoint: l[3]"),
    ("Startpoint: l[3]", "[WARNING STA-0366] port 'nokit' not found.\nStartpoint: l[3]"),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    with pytest.raises(ReportError):
        corner_slack(edited(tmp_path, FAST, old, new))


@pytest.mark.parametrize("old", ["[INFO DRT-0198] Complete detail routing.", "Number of violations"])
def test_incomplete_route_log_fails(tmp_path, old):
    with pytest.raises(ReportError):
        route_violations(edited(tmp_path, ROUTE, old, "", "route.log"))


def test_missing_reports_fail(tmp_path):
    with pytest.raises(ReportError):
        corner_slack(tmp_path / "timing_slow.rpt")
    with pytest.raises(ReportError):
        route_violations(tmp_path / "route.log")
    with pytest.raises(ReportError):
        figures([], ROUTE)


def test_failure_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as exit_status:
        main(["--route", str(tmp_path / "route.log"), "--timing", str(SLOW)])
    assert exit_status.value.code not in (0, None)
