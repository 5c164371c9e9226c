import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harness  # noqa: E402

import ripple  # noqa: E402


def last_edge_before(points, instant):
    """Middle time and direction of the last edge whose middle is not after the instant."""
    found = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1 and (t0 + t1) / 2 <= instant:
            found = ((t0 + t1) / 2, v1 > v0)
    return found


def test_shift_known_answer():
    clean = [-116, -100, -85, -70]
    rippled = [-116, -99, -87, -70]
    assert ripple.shift_lsb(clean, rippled) == 2
    assert ripple.shift_lsb(rippled, clean) == 2


def test_shift_of_equal_runs_is_zero():
    assert ripple.shift_lsb([3, 4, 5], [3, 4, 5]) == 0


def test_shift_needs_equal_lengths():
    for clean, rippled in (([1, 2], [1]), ([], [])):
        try:
            ripple.shift_lsb(clean, rippled)
        except ValueError:
            continue
        raise AssertionError("unequal or empty code lists were accepted")


def test_edges_walk_ahead_of_sampling_1mhz():
    points = ripple.waveform(1.8, 1e6)
    for index in range(1, 17):
        middle, rising = last_edge_before(points, ripple.sampling_instant(index) + 1e-12)
        offset = ripple.sampling_instant(index) - middle
        assert abs(offset - 4e-9 * (index - 1)) < 1e-12, (index, offset)
        assert rising == ((index - 1) % 2 == 0), index


def test_edges_walk_ahead_of_sampling_10mhz():
    points = ripple.waveform(1.8, 10e6)
    for index in range(1, 17):
        middle, rising = last_edge_before(points, ripple.sampling_instant(index) + 1e-12)
        assert abs(ripple.sampling_instant(index) - middle - 3.125e-9 * (index - 1)) < 1e-12, index
        assert rising == ((index - 1) % 2 == 0), index


def test_swing_and_edges():
    points = ripple.waveform(1.62, 1e6)
    levels = {round(volts, 6) for _, volts in points}
    assert levels == {1.605, 1.635}
    times = [time for time, _ in points]
    assert times == sorted(times)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 != v1:
            assert abs(t1 - t0 - 5e-9) < 1e-15


def test_period_1mhz():
    # away from the phase steps the rising edges are 1 us apart, at least once a conversion
    points = ripple.waveform(1.8, 1e6)
    rises = [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v1 > v0]
    gaps = [b - a for a, b in zip(rises, rises[1:])]
    assert sum(abs(gap - 1e-6) < 1e-12 for gap in gaps) >= 16


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
