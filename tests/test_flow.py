import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))
import flow

REPORT = "reports/sky130hd/gemsig_ctrl/base/5_route_drc.rpt"
LOG = "logs/sky130hd/gemsig_ctrl/base/5_2_route.log"


def route_record(tmp_path, listed, counted, complete=True):
    report = tmp_path / REPORT
    log = tmp_path / LOG
    report.parent.mkdir(parents=True)
    log.parent.mkdir(parents=True)
    report.write_text("".join("violation type: Short\n  srcs: net%d\n" % n for n in range(listed)))
    lines = ["[INFO DRT-0195] Start detail routing.", "Number of violations = 7.", "Number of violations = %d." % counted]
    if complete:
        lines.append("[INFO DRT-0198] Complete detail routing.")
    log.write_text("\n".join(lines) + "\n")
    return tmp_path


def test_slack_reads_last_value():
    text = "worst slack max 3.2000\nworst slack max -0.4150\nworst slack min 0.1332\n"
    assert flow.last_number(r"worst slack max " + flow.NUMBER, text, "setup") == pytest.approx(-0.415)
    assert flow.last_number(r"worst slack min " + flow.NUMBER, text, "hold") == pytest.approx(0.1332)


def test_slack_with_exponent():
    assert flow.last_number(r"worst slack max " + flow.NUMBER, "worst slack max 1.5e-3\n", "setup") == pytest.approx(1.5e-3)


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max nan\n", "worst slack min 0.2\n"])
def test_slack_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.last_number(r"worst slack max " + flow.NUMBER, text, "setup")


@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_counted(tmp_path, count):
    assert flow.route_violations(route_record(tmp_path, count, count)) == count


@pytest.mark.parametrize("listed, counted", [(2, 0), (0, 2)])
def test_route_violations_disagree(tmp_path, listed, counted):
    with pytest.raises(flow.FlowError, match="counts"):
        flow.route_violations(route_record(tmp_path, listed, counted))


def test_route_unfinished(tmp_path):
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(route_record(tmp_path, 0, 0, complete=False))


def test_route_reports_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="left no"):
        flow.route_violations(tmp_path)
