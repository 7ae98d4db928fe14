import json
import shutil
from pathlib import Path

import pytest

from rontemp import flow
from printed import figures

CASES = Path(__file__).parent / "cases"
WORK = CASES / "flow"


def work_copy(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(WORK, copy)
    return copy


# KNOWN ANSWER
def test_report_known_answer(capsys):
    flow.report(WORK)
    found = figures(capsys.readouterr().out)
    assert found["setup_slack_ns"] == pytest.approx(5.858)
    assert found["hold_slack_ns"] == pytest.approx(0.1136)
    assert found["route_violations"] == 0
    assert found["hold_slack_slow_ns"] == pytest.approx(0.4366)
    assert found["setup_slack_fast_ns"] == pytest.approx(6.095)
    assert found["flow_wall_s"] == pytest.approx(63.3, abs=0.05)
    assert found["flow_cpu_s"] == pytest.approx(59.92, abs=0.05)


def test_checker_counts_each_violation():
    assert flow.drc_violations(CASES / "flow_drc_four.rpt") == 4
    assert flow.drc_violations(WORK / "timing" / "drc.rpt") == 0


# WORST OF UNEQUAL VALUES
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_both_orders(order):
    values = {"slow": (2.5, 0.40), "fast": (4.0, -0.02)}
    assert flow.worst_slack({corner: values[corner] for corner in order}) == (2.5, -0.02)
    swapped = {"slow": (4.0, -0.02), "fast": (2.5, 0.40)}
    assert flow.worst_slack({corner: swapped[corner] for corner in order}) == (2.5, -0.02)


@pytest.mark.parametrize("router, final", [(0, 3), (3, 0)])
def test_route_violations_take_the_larger_count(tmp_path, capsys, router, final):
    copy = work_copy(tmp_path)
    metrics = copy / flow.ROUTE_METRICS
    metrics.write_text(json.dumps({flow.ROUTE_ERRORS: router}))
    drc = CASES / "flow_drc_four.rpt"
    lines = drc.read_text().splitlines()[: 3 * final]
    (copy / "timing" / "drc.rpt").write_text("\n".join(lines) + "\n")
    flow.report(copy)
    assert figures(capsys.readouterr().out)["route_violations"] == 3


# MISSING OR GARBLED REPORTS
@pytest.mark.parametrize("name", ["timing/slow.txt", "timing/fast.txt", "timing/drc.rpt", "time.txt",
                                  flow.ROUTE_METRICS])
def test_missing_report_fails(tmp_path, name):
    copy = work_copy(tmp_path)
    (copy / name).unlink()
    with pytest.raises(flow.ReportError):
        flow.report(copy)


@pytest.mark.parametrize("case", ["flow_slack_unconstrained.txt", "flow_slack_no_hold.txt"])
def test_garbled_slack_fails(case):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(CASES / case, "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slack(WORK / "timing" / "fast.txt", "slow")


def test_garbled_checker_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_violations(CASES / "flow_drc_garbled.rpt")


def test_route_metrics_without_total_fail():
    with pytest.raises(flow.ReportError):
        flow.router_violations(CASES / "flow_route_no_total.json")


def test_garbled_run_time_fails(tmp_path):
    path = tmp_path / "time.txt"
    path.write_text("Command exited with non-zero status 2\n61.20 48.31 9.52\n")
    with pytest.raises(flow.ReportError):
        flow.run_time(path)


def test_main_exits_non_zero_on_a_missing_folder(tmp_path, capsys):
    assert flow.main([str(tmp_path / "absent")]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
