# ============================================================================
# test_flow_figures.py   Tests of the logic flow's figure reader
# ============================================================================

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASE = os.path.join(HERE, "cases", "flow_reports")
SCRIPT = os.path.join(ROOT, "scripts", "flow_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow_figures  # noqa: E402

EXPECTED = ["setup_slack_slow_ns = -0.1483",
            "hold_slack_slow_ns = 0.2285",
            "setup_slack_fast_ns = 0.0000",
            "hold_slack_fast_ns = 0.1915",
            "route_violations = 5"]


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def copy_case(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASE, folder)
    return folder


def section(corner, check, rows):
    lines = [f"corner {corner} {check}", "Group                                    Slack",
             "----------------------------------------------"]
    return "\n".join(lines + [f"{group:<36}{slack:>10}" for group, slack in rows]) + "\n\n"


def test_known_reports_give_the_five_lines():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == EXPECTED


def test_sections_are_taken_by_name_not_by_place():
    text = open(os.path.join(CASE, "6_corner_slack.rpt")).read()
    blocks = text.split("\n\n")
    swapped = "\n\n".join(blocks[2:4] + blocks[0:2] + blocks[4:])
    assert flow_figures.corner_slacks(swapped) == flow_figures.corner_slacks(text)
    assert flow_figures.corner_slacks(text)[("slow", "setup")] == pytest.approx(-0.1483)
    assert flow_figures.corner_slacks(text)[("fast", "hold")] == pytest.approx(0.1915)


@pytest.mark.parametrize("rows", [[("asynchronous", "0.3000"), ("clk", "-0.2000")],
                                  [("clk", "-0.2000"), ("asynchronous", "0.3000")]])
def test_worst_group_in_either_order(rows):
    body = section("slow", "setup", rows).split("\n", 1)[1]
    assert flow_figures.worst_group_slack(body, "case") == pytest.approx(-0.2)


def test_router_and_klayout_counts_add():
    assert flow_figures.router_violations(open(os.path.join(CASE, "5_route_drc.rpt")).read()) == 2
    assert flow_figures.router_violations("") == 0
    assert flow_figures.drc_count("3\n") == 3


@pytest.mark.parametrize("name", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_drc_count.rpt"])
def test_missing_report_fails(tmp_path, name):
    folder = copy_case(tmp_path)
    os.remove(folder / name)
    done = run(folder)
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("old, new", [("-0.1483", "-0.1x83"),
                                      ("0.1915", "INF"),
                                      ("corner fast hold", "corner fast removal"),
                                      ("corner fast setup", "corner slow setup")])
def test_garbled_slack_report_fails(tmp_path, old, new):
    folder = copy_case(tmp_path)
    path = folder / "6_corner_slack.rpt"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    assert run(folder).returncode != 0


def test_missing_twice_or_empty_section_fails():
    text = open(os.path.join(CASE, "6_corner_slack.rpt")).read()
    with pytest.raises(ValueError):
        flow_figures.corner_slacks(text.split("corner fast hold")[0])
    with pytest.raises(ValueError):
        flow_figures.corner_slacks(text + section("slow", "hold", [("clk", "0.5000")]))
    with pytest.raises(ValueError):
        flow_figures.worst_group_slack(section("slow", "hold", []).split("\n", 1)[1], "case")


def test_unusable_drc_counts_fail(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "6_drc_count.rpt").write_text("DRC not supported on this platform\n")
    assert run(folder).returncode != 0
    with pytest.raises(ValueError):
        flow_figures.router_violations("[ERROR DRT-0001] no route\n")
