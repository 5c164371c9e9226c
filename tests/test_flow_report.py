#!/usr/bin/env python3
"""Report reading of flow/run.py: router, timing and power reports, the worst corners, and the bench end to end on stand-ins."""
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


# POWER REPORTS
def power(mode, replace=None):
    with open(case(f"flow_power_{mode}.log")) as handle:
        text = handle.read()
    if replace:
        assert replace[0] in text, replace
        text = text.replace(*replace)
    return flow.power_figures(text, mode)


def activity_bench(mode, replace=None, expected=None):
    with open(case(f"flow_power_tb_{mode}.log")) as handle:
        text = handle.read()
    if replace:
        assert replace[0] in text, replace
        text = text.replace(*replace)
    return flow.bench_figures(text, expected or mode, mode)


def close(figures, known):
    return figures.keys() == known.keys() and all(abs(figures[name] - value) < 1e-6 for name, value in known.items())


def test_power_known_answers():
    slow = power("slow")
    assert close(slow, {"total": 30.375, "clock": 9.4022, "sequential": 17.187, "combinational": 3.7855,
                        "registers": 48, "gated_registers": 42}), slow
    assert abs(power("fast")["total"] - 110.66) < 1e-6


def test_power_missing_garbled_or_unannotated_fails():
    broken = [("Clock                4.1608e-06 5.2413e-06 4.6191e-11 9.4022e-06  31.0%\n", ""),
              ("Clock                4.1608e-06", "Clock                4.16.08e-06"),
              ("Total                2.2007e-05 8.3663e-06 1.3750e-09 3.0375e-05",
               "Total                4.4014e-05 1.6733e-05 2.7500e-09 6.0750e-05"),
              ("Clock                4.1608e-06", "Clock                8.3216e-06"),
              ("unannotated     0", "unannotated    14"), ("vcd           987", "vcd             0"),
              ("vcd           987\n", ""), ("gated_registers = 42\n", ""),
              ("registers = 48\n", "registers = 48\nregisters = 47\n"),
              ("Pad                  0.0000e+00", "Pad                 -1.0000e-06")]
    for replace in broken:
        assert fails(power, "slow", replace), replace
    assert fails(flow.power_figures, "", "empty log")


def test_activity_bench_known_answers_and_failures():
    assert activity_bench("slow") == {"conversions": 50, "clocks": 25600, "codes": 50, "unknown_clocks": 0}
    assert activity_bench("fast")["clocks"] == 12800
    broken = [("slow", ("codes = 50", "codes = 49")), ("slow", ("unknown_clocks = 0", "unknown_clocks = 3")),
              ("slow", ("clocks = 25600", "clocks = 3200")), ("fast", ("conversions = 200\n", "")),
              ("fast", ("mode = fast", "mode = unknown")), ("fast", ("codes = 200", "codes = 2.0e2"))]
    for mode, replace in broken:
        assert fails(activity_bench, mode, replace), (mode, replace)
    assert fails(activity_bench, "fast", None, "slow")
    assert fails(flow.bench_figures, "", "fast", "empty log")


def test_power_summary_keeps_each_mode():
    figures = figures_of(flow.power_summary({"fast": power("fast"), "slow": power("slow")}))
    assert (figures["power_fast_uw"], figures["power_slow_uw"]) == (110.66, 30.38), figures
    assert (figures["power_slow_clock_uw"], figures["power_slow_sequential_uw"],
            figures["power_slow_combinational_uw"]) == (9.40, 17.19, 3.79), figures
    assert (figures["registers"], figures["gated_registers"]) == (48, 42), figures
    mixed = {"fast": power("fast"), "slow": power("slow", ("gated_registers = 42", "gated_registers = 41"))}
    assert fails(flow.power_summary, mixed)


# THE BENCH ON STAND-IN TOOLS
FAKE_MAKE = """#!/bin/sh
for argument; do case "$argument" in WORK_HOME=*) work="${argument#WORK_HOME=}";; esac; done
mkdir -p "$work/reports/sky130hd/controller/base"
[ -n "$FAKE_DRC" ] && cp "$FAKE_DRC" "$work/reports/sky130hd/controller/base/5_route_drc.rpt"
exit "${FAKE_MAKE_EXIT:-0}"
"""
FAKE_OPENROAD = """#!/bin/sh
case "$*" in
  *power.tcl) cat "$FAKE_STA/flow_$(basename "$VCD" .vcd).log";;
  *) corner=$(basename "$LIBERTY" .lib); cat "$FAKE_STA/flow_sta_${corner#sky130_fd_sc_hd__}.log";;
esac
"""
FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do [ "$1" = -o ] && : > "$2"; shift; done
"""
FAKE_VVP = """#!/bin/sh
for argument; do case "$argument" in +fast=1) mode=fast;; +fast=0) mode=slow;; esac; done
cat "$FAKE_STA/flow_power_tb_$mode.log"
"""


def bench(folder, drc="flow_drc_three.rpt", make_exit=0, sta=CASES):
    tools = os.path.join(folder, "tools")
    os.makedirs(tools)
    for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD), ("iverilog", FAKE_IVERILOG),
                       ("vvp", FAKE_VVP)):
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
    assert (figures["power_fast_uw"], figures["power_slow_uw"], figures["gated_registers"]) == (110.66, 30.38, 42)


def test_bench_fails_without_router_report(folder):
    assert bench(folder, drc=None) == (1, {})


def test_bench_fails_when_the_flow_fails(folder):
    assert bench(folder, make_exit=2) == (1, {})


def test_bench_fails_on_a_missing_corner(folder):
    sta = os.path.join(folder, "sta")
    os.makedirs(sta)
    for name in os.listdir(CASES):
        if name.startswith("flow_") and name != f"flow_sta_{flow.FAST[1]}.log":
            os.symlink(case(name), os.path.join(sta, name))
    assert bench(folder, sta=sta) == (1, {})


def test_bench_fails_without_a_power_report(folder):
    sta = os.path.join(folder, "sta")
    os.makedirs(sta)
    for name in os.listdir(CASES):
        if name.startswith("flow_") and name != "flow_power_slow.log":
            os.symlink(case(name), os.path.join(sta, name))
    assert bench(folder, sta=sta) == (1, {})


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
