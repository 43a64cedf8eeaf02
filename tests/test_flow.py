# ---------------------------------------------------------------------------
# test_flow.py  router and timing report readers of the flow bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from ratcol import MeasureError
from ratcol.flow import ROUTE_LOG, corner_figures, derate, read, route_violations, sections, worst_slack

CASES  = Path(__file__).parent / "cases"
TIMING = (CASES / "flow_timing.rpt").read_text()
ROUTE  = (CASES / "flow_route.log").read_text()


def reversed_paths(text, name):
    """The report with the paths of one section in the opposite order."""
    head, rest = text.split(f"==== {name}\n", 1)
    body, tail = rest.split("\n====", 1)
    blocks = ["Startpoint:" + block for block in body.split("Startpoint:")[1:]]
    assert len(blocks) > 1
    return f"{head}==== {name}\n" + "".join(reversed(blocks)) + "\n====" + tail


# ---------------------------------------------------------------------------
# Router log
# ---------------------------------------------------------------------------
def test_route_violations_are_the_last_count():
    assert route_violations(ROUTE) == 3


def test_route_log_without_a_count_fails():
    text = "\n".join(line for line in ROUTE.splitlines() if "Number of violations" not in line)
    with pytest.raises(MeasureError, match="no count"):
        route_violations(text)


def test_route_log_with_a_garbled_count_fails():
    with pytest.raises(MeasureError, match="unreadable router line"):
        route_violations(ROUTE.replace("Number of violations = 3.", "Number of violations = three."))


def test_route_log_cut_before_the_end_fails():
    with pytest.raises(MeasureError, match="end of detailed routing"):
        route_violations(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""))


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
def test_known_slack_and_derate():
    figures, applied = corner_figures(TIMING, "slow")
    assert figures == {"setup_slack_slow_ns": pytest.approx(0.1933, abs=1e-6),
                       "hold_slack_slow_ns":  pytest.approx(0.7391, abs=1e-6)}
    assert applied == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("name, worst", [("setup", 0.1933), ("hold", 0.7391)])
def test_worst_slack_in_either_order(name, worst):
    assert worst_slack(sections(TIMING)[name], name) == pytest.approx(worst, abs=1e-6)
    turned = reversed_paths(TIMING, name)
    assert turned != TIMING
    assert worst_slack(sections(turned)[name], name) == pytest.approx(worst, abs=1e-6)


def test_violated_slack_keeps_its_sign():
    text = TIMING.replace("0.1933   slack (MET)", "-0.1200   slack (VIOLATED)")
    assert worst_slack(sections(text)["setup"], "setup") == pytest.approx(-0.12, abs=1e-6)


def test_missing_section_fails():
    head, rest = TIMING.split("==== hold\n", 1)
    text = head + "==== derate late applied" + rest.split("==== derate late applied", 1)[1]
    with pytest.raises(MeasureError, match="no section 'hold'"):
        sections(text)


def test_section_without_paths_fails():
    head, rest = TIMING.split("==== setup\n", 1)
    text = head + "==== setup\nNo paths found.\n==== hold\n" + rest.split("==== hold\n", 1)[1]
    with pytest.raises(MeasureError, match="no paths"):
        worst_slack(sections(text)["setup"], "setup")


@pytest.mark.parametrize("old, new, message", [
    ("0.1933   slack (MET)", "0.19x3   slack (MET)", "unreadable slack"),
    ("0.1933   slack (MET)", "0.1933   slack (VIOLATED)", "marked VIOLATED"),
    ("7.8067   data arrival time\n", "7.80.67   data arrival time\n", "unreadable arrival"),
    ("Path Group: CLK\n", "Path Grp CLK\n", "has no group"),
])
def test_garbled_path_fails(old, new, message):
    text = TIMING.replace(old, new, 1)
    assert text != TIMING
    with pytest.raises(MeasureError, match=message):
        worst_slack(sections(text)["setup"], "setup")


@pytest.mark.parametrize("line", ["Warning: There are 2 unclocked register/latch pins.",
                                  "  search.armed$_DFF_PN0_/CLK"])
def test_constraint_findings_fail(line):
    with pytest.raises(MeasureError):
        sections(TIMING.replace("==== checks\n", f"==== checks\n{line}\n"))


# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
def test_derate_of_each_side():
    found = sections(TIMING)
    late  = derate(found["derate late applied"], found["derate late removed"], "late")
    early = derate(found["derate early applied"], found["derate early removed"], "early")
    assert late == pytest.approx(0.06, abs=1e-9)
    assert early == pytest.approx(0.05, abs=1e-9)


def test_derate_of_different_paths_fails():
    text = TIMING.replace("==== derate late removed\nStartpoint: search.columns[10]",
                          "==== derate late removed\nStartpoint: search.columns[11]")
    assert text != TIMING
    found = sections(text)
    with pytest.raises(MeasureError, match="different paths"):
        derate(found["derate late applied"], found["derate late removed"], "late")


# ---------------------------------------------------------------------------
# A whole run
# ---------------------------------------------------------------------------
def run_folder(folder, fast=TIMING):
    (folder / ROUTE_LOG).parent.mkdir(parents=True)
    (folder / ROUTE_LOG).write_text(ROUTE)
    (folder / "timing_slow.rpt").write_text(TIMING)
    (folder / "timing_fast.rpt").write_text(fast)


def test_run_figures(tmp_path):
    fast = TIMING.replace("0.7391   slack (MET)", "0.2474   slack (MET)")
    run_folder(tmp_path, fast)
    figures = read(tmp_path)
    assert list(figures) == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                             "setup_slack_fast_ns", "hold_slack_fast_ns", "derate_pct"]
    assert figures["route_violations"] == 3
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7391, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.2474, abs=1e-6)
    assert figures["derate_pct"] == pytest.approx(5.0, abs=1e-6)


def test_run_without_a_corner_report_fails(tmp_path):
    run_folder(tmp_path)
    (tmp_path / "timing_fast.rpt").unlink()
    with pytest.raises(MeasureError, match="timing_fast.rpt is missing"):
        read(tmp_path)
