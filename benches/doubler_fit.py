#!/usr/bin/env python3
import math
import os
import sys

VMID = 0.700
MINIMUM_POINTS = {"A": 5, "B": 3}
POINTS_FILE = "doubler_points.txt"


def read_points(path):
    points = {"A": [], "B": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            fields = line.split()
            if len(fields) != 3 or fields[0] not in points:
                raise ValueError(f"{path}:{number}: expected 'A|B input output', got {line!r}")
            sample, result = float(fields[1]), float(fields[2])
            if not (math.isfinite(sample) and math.isfinite(result)):
                raise ValueError(f"{path}:{number}: value is not finite")
            if not (0.0 < sample < 2.0 and 0.0 < result < 2.0):
                raise ValueError(f"{path}:{number}: value outside 0 to 2 V")
            points[fields[0]].append((sample, result))
    return points


def fit_line(pairs):
    """Least-squares slope and intercept of (output - vmid) against (input - vmid)."""
    xs = [x - VMID for x, _ in pairs]
    ys = [y - VMID for _, y in pairs]
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0.0:
        raise ValueError("all inputs are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(directory, POINTS_FILE)
    try:
        points = read_points(path)
        for pair, minimum in MINIMUM_POINTS.items():
            if len(points[pair]) < minimum:
                raise ValueError(f"{path}: pair {pair} has {len(points[pair])} points, needs {minimum}")
        slope_a, intercept_a = fit_line(points["A"])
        slope_b, _ = fit_line(points["B"])
    except (OSError, ValueError) as error:
        print(f"doubler_fit: {error}", file=sys.stderr)
        return 1

    error_a = 100.0 * abs(slope_a / 2.0 - 1.0)
    error_b = 100.0 * abs(slope_b / 2.0 - 1.0)
    print(f"gain_error_pct = {max(error_a, error_b):.4f}")
    print(f"gain_error_a_pct = {error_a:.4f}")
    print(f"gain_error_b_pct = {error_b:.4f}")
    print(f"offset_mv = {1000.0 * intercept_a:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
