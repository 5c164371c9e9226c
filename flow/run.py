#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
SLOW = ("ss_n40C_1v60", "ss_100C_1v60")
FAST = ("ff_n40C_1v95", "ff_100C_1v95")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
# check_setup's findings, such as unconstrained endpoints or a port without a delay
UNCONSTRAINED = re.compile(r"^Warning: There (is|are) \d+ ")
DRC_LINES = (re.compile(r"^violation type: \S.*$"), re.compile(r"^\tsrcs:( \S+)*$"),
             re.compile(r"^\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$"))
NAMES = ("setup_slack_ns", "hold_slack_ns", "area_um2", "antenna_violations")


def count_drc(path):
    """Violations in the detailed router's report: a clean route leaves it empty, a missing one fails."""
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    kinds = [next((kind for kind, form in enumerate(DRC_LINES) if form.match(line)), None) for line in lines]
    if None in kinds:
        raise ValueError(f"{path}: unread line {lines[kinds.index(None)]!r}")
    if kinds != [0, 1, 2] * (len(kinds) // 3):
        raise ValueError(f"{path}: a violation without its sources and box")
    return kinds.count(0)


def corner_figures(text, source):
    """The figures that flow/sta.tcl printed at one corner; each must appear once, finite, after a clean check_setup."""
    figures = {}
    for line in text.splitlines():
        if UNCONSTRAINED.match(line):
            raise ValueError(f"{source}: {line}")
        match = FIGURE.match(line)
        if match and match[1] in NAMES:
            if match[1] in figures:
                raise ValueError(f"{source}: {match[1]} printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"{source}: {line!r} is not a number") from None
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    if not all(math.isfinite(value) and abs(value) < 1e4 for value in figures.values()):
        raise ValueError(f"{source}: a figure is infinite or out of range (no constrained path?)")
    return figures


def summary(corners, drc):
    """Worst setup over the slow corners, worst hold over the fast ones, and the counts."""
    lines = [f"violations = {drc + int(corners[SLOW[0]]['antenna_violations'])}",
             f"drc_violations = {drc}",
             f"antenna_violations = {int(corners[SLOW[0]]['antenna_violations'])}",
             f"setup_slack_ns = {min(corners[name]['setup_slack_ns'] for name in SLOW):.4f}",
             f"hold_slack_ns = {min(corners[name]['hold_slack_ns'] for name in FAST):.4f}",
             f"area_um2 = {corners[SLOW[0]]['area_um2']:.1f}"]
    lines += [f"setup_slack_{name.lower()}_ns = {corners[name]['setup_slack_ns']:.4f}" for name in SLOW]
    lines += [f"hold_slack_{name.lower()}_ns = {corners[name]['hold_slack_ns']:.4f}" for name in FAST]
    return lines


def run(command, log, environment, cwd):
    with open(log, "w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment, cwd=cwd).returncode
    if code:
        with open(log) as handle:
            sys.stderr.write("".join(handle.readlines()[-30:]))
        raise RuntimeError(f"{command[0]} exited with {code}; see {log}")


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    # Yosys's abc hangs with a long TMPDIR where TERM is dumb or unset.
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES="1", FLOW_HOME=flow_home)
    results = os.path.join(orfs, "results", "sky130hd", "controller", "base")
    library = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    try:
        run(["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={FLOW}/config.mk",
             f"WORK_HOME={orfs}", "finish"], os.path.join(work, "flow.log"), environment, work)
        corners = {}
        for name in SLOW + FAST:
            log = os.path.join(work, f"sta_{name}.log")
            run(["openroad", "-exit", "-no_init", "-threads", "1", os.path.join(FLOW, "sta.tcl")], log,
                dict(environment, LIBERTY=os.path.join(library, f"sky130_fd_sc_hd__{name}.lib"),
                     ODB=os.path.join(results, "6_final.odb"), SPEF=os.path.join(results, "6_final.spef"),
                     SDC=os.path.join(FLOW, "controller.sdc")), work)
            with open(log) as handle:
                corners[name] = corner_figures(handle.read(), log)
        drc = count_drc(os.path.join(orfs, "reports", "sky130hd", "controller", "base", "5_route_drc.rpt"))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(corners, drc)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
