#!/usr/bin/env python3
import os
import re
import sys

CELL = "core"
QUIET = ("sum", "ta", "tb")
MOVING = ("vout", "sig", "c1a", "c2a", "c1b", "c2b")
OWN_PLATES = {("c1a", "ta"), ("c2a", "ta"), ("c1b", "tb"), ("c2b", "tb")}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[fF]?$")


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_capacitors(path, cell=CELL):
    """Capacitance in fF between each pair of nets inside one subcircuit, with its net names."""
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    pairs = {}
    nets = set()
    inside = found = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            if inside:
                nets.update(fields[2:])
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] in "xm" and len(fields) > 2:
            nets.update(field for field in fields[1:] if "=" not in field)
        if keyword[0] != "c":
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: capacitor line too short: {line!r}")
        first, second = fields[1], fields[2]
        value = parse_value(fields[3]) * 1e15
        nets.update((first, second))
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + value
    if not found:
        raise ValueError(f"{path}: no subcircuit {cell}")
    missing = [net for net in QUIET + MOVING if net not in nets]
    if missing:
        raise ValueError(f"{path}: nets missing from {cell}: {' '.join(missing)}")
    return pairs


def between(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    try:
        if not path:
            raise ValueError("no netlist given and SIGNOFF_NETLIST is not set")
        pairs = read_capacitors(path)
    except (OSError, ValueError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    # A pair's own plate fringe adds to C1 and C2 alike, so it is checked for equality instead.
    total = 0.0
    for quiet in QUIET:
        for moving in MOVING:
            if tuple(sorted((quiet, moving))) not in OWN_PLATES:
                total += between(pairs, quiet, moving)
    ta_c1a = between(pairs, "ta", "c1a")
    ta_c2a = between(pairs, "ta", "c2a")
    tb_c1b = between(pairs, "tb", "c1b")
    tb_c2b = between(pairs, "tb", "c2b")
    print(f"total_ff = {total:.4f}")
    print(f"vout_sum_ff = {between(pairs, 'sum', 'vout'):.4f}")
    print(f"ta_c1a_ff = {ta_c1a:.4f}")
    print(f"ta_c2a_ff = {ta_c2a:.4f}")
    print(f"tb_c1b_ff = {tb_c1b:.4f}")
    print(f"tb_c2b_ff = {tb_c2b:.4f}")
    print(f"strap_difference_ff = {max(abs(ta_c1a - ta_c2a), abs(tb_c1b - tb_c2b)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
