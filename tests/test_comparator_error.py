#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import harness  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "comparator_error.py")
THRESHOLDS = {"high": 0.7875, "low": 0.6125}
HEADER = "threshold level sig decision\n"


def bisection(threshold, trip, offset=0.0, span=0.1024, steps=11):
    """Record of the deck's search for a comparator that trips at level = trip."""
    below, above = threshold - span, threshold + span
    lines = [HEADER]
    for _ in range(steps):
        trial = (below + above) / 2
        decision = 1.8 if trial > trip else -1.8
        lines.append(f"{threshold} {trial:.6g} {trial + offset:.6g} {decision}\n")
        if decision > 0:
            above = trial
        else:
            below = trial
    return "".join(lines)


def records(trips, offsets=None):
    """Four records from the trip points, in mV from each threshold."""
    offsets = offsets or {}
    found = {}
    for (comparator, path), trip_mv in trips.items():
        threshold = THRESHOLDS[comparator]
        found[f"comparator_{comparator}_{path}.txt"] = bisection(
            threshold, threshold + trip_mv / 1e3, offsets.get((comparator, path), 0.0) / 1e3)
    return found


def run(files):
    """Run the post script on these files; return (exit code, figures)."""
    with tempfile.TemporaryDirectory() as directory:
        for name, text in files.items():
            with open(os.path.join(directory, name), "w") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=directory)
        result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


def close(value, expected, tolerance=0.1):
    return value is not None and abs(value - expected) <= tolerance


NOMINAL = {("high", "vin"): 12.3, ("high", "vout"): 4.0, ("low", "vin"): -7.5, ("low", "vout"): 2.0}


def test_known_errors():
    code, figures = run(records(NOMINAL))
    return (code == 0
            and close(figures.get("error_high_vin_mv"), 12.3)
            and close(figures.get("error_high_vout_mv"), 4.0)
            and close(figures.get("error_low_vin_mv"), -7.5)
            and close(figures.get("error_low_vout_mv"), 2.0))


def test_worse_path_is_picked_in_both_orders():
    first = {**NOMINAL, ("high", "vin"): 10.0, ("high", "vout"): -20.0}
    second = {**NOMINAL, ("high", "vin"): -20.0, ("high", "vout"): 10.0}
    code_first, figures_first = run(records(first))
    code_second, figures_second = run(records(second))
    return (code_first == 0 and code_second == 0
            and close(figures_first.get("error_high_mv"), -20.0)
            and close(figures_second.get("error_high_mv"), -20.0)
            and close(figures_first.get("error_low_mv"), -7.5))


def test_amplifier_offset_is_not_charged():
    # The OTA puts sig 3 mV above its input, so the comparator trips 3 mV later in level terms.
    trips = {**NOMINAL, ("high", "vout"): 4.0 - 3.0}
    code, figures = run(records(trips, {("high", "vout"): 3.0}))
    return code == 0 and close(figures.get("error_high_vout_mv"), 4.0)


def test_trip_outside_the_range_gives_the_bound():
    code, figures = run(records({**NOMINAL, ("low", "vin"): -150.0}))
    return code == 0 and close(figures.get("error_low_vin_mv"), -102.3) and close(figures.get("error_low_mv"), -102.3)


def test_missing_file_fails():
    files = records(NOMINAL)
    del files["comparator_low_vout.txt"]
    code, figures = run(files)
    return code != 0 and not figures


def test_garbled_file_fails():
    files = records(NOMINAL)
    files["comparator_high_vin.txt"] = HEADER + "0.7875 0.7875 0.7875 nan\n"
    code, figures = run(files)
    return code != 0 and not figures


def test_inconsistent_search_fails():
    files = records(NOMINAL)
    files["comparator_low_vin.txt"] = HEADER + "0.6125 0.6125 0.6125 1.8\n0.6125 0.62 0.62 -1.8\n"
    code, figures = run(files)
    return code != 0 and not figures


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
