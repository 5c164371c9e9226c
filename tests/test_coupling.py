#!/usr/bin/env python3
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import harness  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "coupling.py")
CASES = os.path.join(HERE, "cases")


def run_case(name, netlist=None):
    """Exit code and printed figures of the script on one case file, or on $SIGNOFF_NETLIST alone."""
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    command = [sys.executable, SCRIPT]
    if name is not None:
        command.append(os.path.join(CASES, name))
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = netlist
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        figures[key] = float(value)
    return result.returncode, figures


def test_known_answer():
    # 0.15 fF sum to vout in two pieces, 0.2 fF ta to c1b in aF, 0.15 fF c2a to tb; own plates and vss left out
    code, figures = run_case("coupling_core.spice")
    assert code == 0
    assert abs(figures["total_ff"] - 0.5) < 1e-6
    assert abs(figures["vout_sum_ff"] - 0.15) < 1e-6
    assert abs(figures["ta_c1a_ff"] - 22.3) < 1e-6
    assert abs(figures["ta_c2a_ff"] - 22.1) < 1e-6


def test_worse_strap_in_both_pairs():
    code, figures = run_case("coupling_core.spice")
    assert code == 0 and abs(figures["strap_difference_ff"] - 0.2) < 1e-6
    code, figures = run_case("coupling_b_worse.spice")
    assert code == 0 and abs(figures["strap_difference_ff"] - 0.4) < 1e-6


def test_netlist_from_environment():
    code, figures = run_case(None, os.path.join(CASES, "coupling_core.spice"))
    assert code == 0 and abs(figures["total_ff"] - 0.5) < 1e-6


def test_bad_inputs_fail():
    for name in ("coupling_garbled.spice", "coupling_no_sum.spice", "no_such_netlist.spice"):
        code, figures = run_case(name)
        assert code != 0 and not figures, name
    code, figures = run_case(None)
    assert code != 0 and not figures


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
