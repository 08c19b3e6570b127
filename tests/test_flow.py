import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run  # noqa: E402


def route_log():
    return (CASES / "flow_route.log").read_text()


def sta_report():
    return (CASES / "flow_sta.log").read_text()


def test_route_violations_of_the_last_pass():
    assert run.route_violations(route_log()) == 0


def test_route_violations_need_a_completed_router():
    text = route_log()
    with pytest.raises(run.ReportError):
        run.route_violations(text[: text.index("[INFO DRT-0198]")])


def test_route_violations_missing_or_garbled():
    with pytest.raises(run.ReportError):
        run.route_violations("")
    with pytest.raises(run.ReportError):
        run.route_violations(route_log().replace("violations = 0.", "violations = none."))


def test_worst_slacks_known_answer():
    setup, hold = run.worst_slacks(sta_report())
    assert setup == pytest.approx(0.0881, abs=1e-6)
    assert hold == pytest.approx(0.2465, abs=1e-6)


def test_worst_slacks_missing_line():
    for side in ("max", "min"):
        lines = [line for line in sta_report().splitlines() if not line.startswith(f"worst slack {side}")]
        with pytest.raises(run.ReportError):
            run.worst_slacks("\n".join(lines))
    with pytest.raises(run.ReportError):
        run.worst_slacks("")


def test_worst_slacks_garbled_or_untimed():
    report = sta_report()
    for bad in ("0.08.81", "INF", "1e+30", "nan"):
        with pytest.raises(run.ReportError):
            run.worst_slacks(report.replace("0.0881", bad))
    with pytest.raises(run.ReportError):
        run.worst_slacks(report + "worst slack max 1.0000\n")


def test_worst_of_two_corners_in_both_orders():
    assert run.worst([1.8362, 2.627]) == pytest.approx(1.8362)
    assert run.worst([2.627, 1.8362]) == pytest.approx(1.8362)
    assert run.worst([0.6962, -0.29]) == pytest.approx(-0.29)
    assert run.worst([-0.29, 0.6962]) == pytest.approx(-0.29)


def test_worst_of_no_corner():
    with pytest.raises(run.ReportError):
        run.worst([])
