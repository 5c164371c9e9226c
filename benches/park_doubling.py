"""Gain error of pair A's doubling in the first slow-mode conversion after the park that follows reset.

One run at vmid + 150 mV and one at vmid - 150 mV, one process each, because one ngspice process runs one
d_cosim controller. Each run starts from its operating point, so both see the same park.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_deck  # noqa: E402
import ngspice_run  # noqa: E402

STIMULUS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "park_doubling.spice")
SIDES = {"high": 1, "low": -1}
NAMES = ("input_v", "output_v", "sample_ticks", "double_ticks", "sum_min_v")

# Tick 6 of period 0 and tick 6 of period 1, counted from tick 0 of the conversion
SAMPLE_TICKS = 6
DOUBLE_TICKS = 14


def read_run(text):
    """The figures of one run, each printed exactly once, with the instants checked against the sequence."""
    found = {}
    for name in NAMES:
        values = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if len(values) != 1:
            raise ValueError(f"{len(values)} values of {name} in the log, not one")
        try:
            found[name] = float(values[0])
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise ValueError(f"{name} reads {values[0]!r}, not a number")
    for name, ticks in (("sample_ticks", SAMPLE_TICKS), ("double_ticks", DOUBLE_TICKS)):
        if abs(found[name] - ticks) > 0.1:
            raise ValueError(f"{name} is {found[name]:.3f}, not {ticks}: the switches ran another sequence")
    return found


def gain_error_pct(high, low):
    """Signed error of the doubling slope between the two sides against 2, in percent."""
    span = high["input_v"] - low["input_v"]
    if span <= 0:
        raise ValueError(f"the high side sampled {high['input_v']:.4f} V, not above the low side's {low['input_v']:.4f} V")
    return 100 * ((high["output_v"] - low["output_v"]) / span / 2 - 1)


def lowest_sum(runs):
    """Lowest summing-node voltage in period 1 over the runs."""
    if not runs:
        raise ValueError("no runs")
    return min(run["sum_min_v"] for run in runs)


def main():
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    converter_deck.link_controller(root, folder)
    stimulus = open(STIMULUS).read()
    runs = {}
    for name, side in SIDES.items():
        title = f"semper-cycle first doubling after the park, input {name}"
        deck = converter_deck.build(root, header, netlist, title, [f".param side={side}", stimulus])
        runs[name] = read_run(ngspice_run.run_deck(folder, name, deck))
    error = gain_error_pct(runs["high"], runs["low"])
    for name, run in runs.items():
        print(f"{name}: input {1000 * run['input_v']:.3f} mV, output {1000 * run['output_v']:.3f} mV, "
              f"summing node down to {run['sum_min_v']:.4f} V in period 1")
    print(f"gain_error_signed_pct = {error:.4f}")
    print(f"gain_error_pct = {abs(error):.4f}")
    print(f"sum_min_v = {lowest_sum(list(runs.values())):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"park_doubling: {error}", file=sys.stderr)
        sys.exit(1)
