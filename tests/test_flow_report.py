#!/usr/bin/env python3
"""Report reading of flow/run.py: router and timing reports, the worst corners, and the bench end to end on stand-ins."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))

import harness  # noqa: E402

import run as flow  # noqa: E402

COLD_SS, HOT_SS = flow.SLOW
COLD_FF, HOT_FF = flow.FAST


def case(name):
    return os.path.join(CASES, name)


def corner(name, replace=None):
    with open(case(f"flow_sta_{name}.log")) as handle:
        text = handle.read()
    if replace:
        text = text.replace(*replace)
    return flow.corner_figures(text, name)


def fails(function, *arguments):
    try:
        function(*arguments)
    except (OSError, ValueError):
        return True
    return False


def figures_of(lines):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines)}


# ROUTER REPORT
def test_drc_known_answers():
    assert flow.count_drc(case("flow_drc_three.rpt")) == 3
    assert flow.count_drc(case("flow_drc_clean.rpt")) == 0


def test_drc_missing_garbled_or_cut_fails():
    for name in ("flow_drc_none.rpt", "flow_drc_garbled.rpt", "flow_drc_truncated.rpt"):
        assert fails(flow.count_drc, case(name)), name


# TIMING REPORTS
def test_corner_known_answers():
    figures = corner(COLD_SS)
    assert figures == {"setup_slack_ns": 7.2589, "hold_slack_ns": 0.5423, "area_um2": 3210.6,
                       "antenna_violations": 0}, figures
    assert corner(COLD_FF)["hold_slack_ns"] == 0.1620


def test_corner_missing_garbled_or_unconstrained_fails():
    broken = [("hold_slack_ns = 0.5423\n", ""), ("setup_slack_ns = 7.2589", "setup_slack_ns = 7.25.89"),
              ("setup_slack_ns = 7.2589", "setup_slack_ns = INF"), ("area_um2 = 3210.6", "area_um2 = 1e30"),
              ("hold_slack_ns = 0.5423", "hold_slack_ns = 0.5423\nhold_slack_ns = 0.6"),
              ("area_um2", "Warning: There are 3 unconstrained endpoints.\narea_um2")]
    for replace in broken:
        assert fails(corner, COLD_SS, replace), replace
    assert fails(flow.corner_figures, "", "empty log")


def test_worst_corners_in_both_orders():
    slow, fast = (corner(COLD_SS), corner(HOT_SS)), (corner(COLD_FF), corner(HOT_FF))
    assert slow[0]["setup_slack_ns"] != slow[1]["setup_slack_ns"]
    assert fast[0]["hold_slack_ns"] != fast[1]["hold_slack_ns"]
    for order in ((0, 1), (1, 0)):
        corners = {COLD_SS: slow[order[0]], HOT_SS: slow[order[1]], COLD_FF: fast[order[0]], HOT_FF: fast[order[1]]}
        figures = figures_of(flow.summary(corners, 0))
        assert figures["setup_slack_ns"] == 7.2589, (order, figures)
        assert figures["hold_slack_ns"] == 0.1620, (order, figures)


def test_violations_add_router_and_antennas():
    corners = {name: corner(name) for name in flow.SLOW + flow.FAST}
    corners[COLD_SS] = corner(COLD_SS, ("antenna_violations = 0", "antenna_violations = 2"))
    figures = figures_of(flow.summary(corners, 3))
    assert (figures["violations"], figures["drc_violations"], figures["antenna_violations"]) == (5, 3, 2), figures
    assert figures["area_um2"] == 3210.6


# THE BENCH ON STAND-IN TOOLS
FAKE_MAKE = """#!/bin/sh
for argument; do case "$argument" in WORK_HOME=*) work="${argument#WORK_HOME=}";; esac; done
mkdir -p "$work/reports/sky130hd/controller/base"
[ -n "$FAKE_DRC" ] && cp "$FAKE_DRC" "$work/reports/sky130hd/controller/base/5_route_drc.rpt"
exit "${FAKE_MAKE_EXIT:-0}"
"""
FAKE_OPENROAD = """#!/bin/sh
corner=$(basename "$LIBERTY" .lib); corner="${corner#sky130_fd_sc_hd__}"
cat "$FAKE_STA/flow_sta_$corner.log"
"""


def bench(folder, drc="flow_drc_three.rpt", make_exit=0, sta=CASES):
    tools = os.path.join(folder, "tools")
    os.makedirs(tools)
    for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)):
        with open(os.path.join(tools, name), "w") as handle:
            handle.write(text)
        os.chmod(os.path.join(tools, name), 0o755)
    environment = dict(os.environ, PATH=tools + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=folder,
                       FAKE_DRC=case(drc) if drc else "", FAKE_MAKE_EXIT=str(make_exit), FAKE_STA=sta)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "run.py")], env=environment,
                            capture_output=True, text=True, timeout=120)
    return result.returncode, figures_of(result.stdout.splitlines()) if result.stdout else {}


def test_bench_prints_the_figures(folder):
    code, figures = bench(folder)
    assert code == 0, figures
    assert (figures["violations"], figures["setup_slack_ns"], figures["hold_slack_ns"], figures["area_um2"]) \
        == (3, 7.2589, 0.1620, 3210.6), figures
    assert figures["setup_slack_ss_100c_1v60_ns"] == 7.6515 and figures["hold_slack_ff_100c_1v95_ns"] == 0.1743


def test_bench_fails_without_router_report(folder):
    assert bench(folder, drc=None) == (1, {})


def test_bench_fails_when_the_flow_fails(folder):
    assert bench(folder, make_exit=2) == (1, {})


def test_bench_fails_on_a_missing_corner(folder):
    sta = os.path.join(folder, "sta")
    os.makedirs(sta)
    for name in flow.SLOW + flow.FAST[:1]:
        os.symlink(case(f"flow_sta_{name}.log"), os.path.join(sta, f"flow_sta_{name}.log"))
    assert bench(folder, sta=sta) == (1, {})


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
