#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import harness  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "doubler_fit.py")
CASES = os.path.join(ROOT, "tests", "cases")


def run_fit(case):
    """Run the post script on one case file; return (exit code, figures)."""
    with tempfile.TemporaryDirectory() as directory:
        if case is not None:
            shutil.copy(os.path.join(CASES, case), os.path.join(directory, "doubler_points.txt"))
        environment = dict(os.environ, SIGNOFF_DIR=directory)
        result = subprocess.run([sys.executable, SCRIPT], env=environment,
                                capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def close(value, expected, tolerance):
    return value is not None and abs(value - expected) <= tolerance


def check_gain(case, worst, error_a, error_b):
    code, figures = run_fit(case)
    return (code == 0
            and close(figures.get("gain_error_pct"), worst, 0.002)
            and close(figures.get("gain_error_a_pct"), error_a, 0.002)
            and close(figures.get("gain_error_b_pct"), error_b, 0.002))


def test_gains_in_both_orders():
    return (check_gain("doubler_low_high.txt", 0.20, 0.20, 0.20)
            and check_gain("doubler_high_low.txt", 0.20, 0.20, 0.20))


def test_worse_pair_is_picked():
    return (check_gain("doubler_a_worse.txt", 0.20, 0.20, 0.05)
            and check_gain("doubler_b_worse.txt", 0.20, 0.05, 0.20))


def test_offset_sign():
    code, figures = run_fit("doubler_offset.txt")
    return (code == 0
            and close(figures.get("offset_mv"), -5.47, 0.01)
            and close(figures.get("gain_error_pct"), 0.0, 0.002))


def test_missing_file_fails():
    code, figures = run_fit(None)
    return code != 0 and not figures


def test_garbled_file_fails():
    code, figures = run_fit("doubler_garbled.txt")
    return code != 0 and not figures


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
