import os
import re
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


# RESIDUE DISTURBANCE
LSB = 0.7 / 256
VREF = 0.35


def ideal_residues(value, forced=None):
    """r(1) .. r(7) of an ideal RSD conversion, with digit d(k) forced to forced[k] where given."""
    forced = forced or {}
    residues, previous = [], value
    for period in range(1, 8):
        digit = 1 if previous > VREF / 4 else -1 if previous < -VREF / 4 else 0
        digit = forced.get(period, digit)
        previous = 2 * previous - digit * VREF
        residues.append(previous)
    return residues


def table(shift=None, forced=None):
    """Residues of the sixteen conversions by (conversion, period); shift maps (conversion, period) to volts added there."""
    shift, forced = shift or {}, forced or {}
    residues = {}
    for index in range(1, 17):
        value = (index - 1 - 7.5) / 7.5 * 0.9 * VREF
        for period, residue in enumerate(ideal_residues(value, forced.get(index)), start=1):
            residues[index, period] = residue + shift.get((index, period), 0.0)
    return residues


def log_text(residues):
    return "\n".join(f"residue_{index}_{period:<10} =  {volts:.6e}" for (index, period), volts in residues.items())


def test_sampling_instants_are_tick_6():
    start = ripple.conversion_start(3)
    assert abs(ripple.sampling_instant(3) - (start + 14 * ripple.TCLK)) < 1e-15
    assert abs(ripple.sampling_instant(3, 1) - (start + 14 * ripple.TCLK)) < 1e-15
    assert abs(ripple.sampling_instant(3, 5) - (start + 46 * ripple.TCLK)) < 1e-15
    assert abs(ripple.sampling_instant(3, 5) - 46 * 31.25e-9 - 103.75e-9 - 3 * 2e-6) < 1e-15


def test_measures_cover_every_sampling_instant():
    lines = ripple.residue_measures()
    measures = [line.split() for line in lines if line.startswith("meas ")]
    assert len(measures) == 16 * 7
    assert len({words[2] for words in measures}) == 16 * 7
    assert "meas tran residue_16_7 find stored at=" + f"{ripple.sampling_instant(16, 7):.9e}" in lines
    assert ripple.sampling_instant(16, 7) < 34.2e-6


def test_disturbance_known_answer():
    # 0.3 LSB at the input is 2.4 LSB on vout in period 3
    size, index, period = ripple.residue_disturbance(table(), table({(5, 3): 8 * 0.3 * LSB}))
    assert abs(size - 0.3) < 1e-9, size
    assert (index, period) == (5, 3)
    size, index, period = ripple.residue_disturbance(table(), table({(5, 3): -8 * 0.3 * LSB}))
    assert abs(size - 0.3) < 1e-9, size


def test_disturbance_carried_to_later_periods():
    # an error stored in period 2 doubles in every later period and stays 0.25 LSB at the input
    shift = {(9, period): 0.25 * LSB * 2 ** period for period in range(2, 8)}
    size, index, period = ripple.residue_disturbance(table(), table(shift))
    assert abs(size - 0.25) < 1e-9, size
    assert index == 9


def test_worst_is_picked_in_both_orders():
    small, large = 0.2 * LSB, 0.7 * LSB
    for first, second in ((small, large), (large, small)):
        shift = {(2, period): first * 2 ** period for period in range(4, 8)}
        shift.update({(11, period): second * 2 ** period for period in range(6, 8)})
        expected = (0.7, 11, 6) if second > first else (0.7, 2, 4)
        for clean, rippled in ((table(), table(shift)), (table(shift), table())):
            size, index, period = ripple.residue_disturbance(clean, rippled)
            assert abs(size - expected[0]) < 1e-9 and (index, period) == expected[1:], (size, index, period)


def test_other_digit_is_no_disturbance():
    # the rippled run takes d = 0 for d = 1 in period 4 of conversion 13 and stores 0.1 LSB more
    clean = table()
    rippled = table({(13, 4): 16 * 0.1 * LSB}, forced={13: {4: 0}})
    assert abs(rippled[13, 4] - clean[13, 4]) > 0.3
    size, index, period = ripple.residue_disturbance(clean, rippled)
    assert abs(size - 0.1) < 1e-9, size
    assert (index, period) == (13, 4)


def test_residues_read_from_log():
    residues = table({(7, 2): 0.001})
    read = ripple.read_residues(log_text(residues))
    assert len(read) == 16 * 7
    assert all(abs(read[key] - residues[key]) < 1e-9 for key in residues)


def test_missing_or_garbled_residue_fails():
    text = log_text(table())
    broken = [
        text.replace("residue_4_3 ", "residue_4_9 "),
        text.replace("residue_4_3 ", " meas tran residue_4_3 find stored at=1e-6 failed!\nresidue_4_0 "),
        re.sub(r"(residue_4_3\s+=\s+)\S+", r"\1oops", text),
        "",
    ]
    for case in broken:
        try:
            ripple.read_residues(case)
        except ValueError:
            continue
        raise AssertionError("a log without every residue was accepted")


def test_residue_beyond_one_step_fails():
    residues = table()
    residues[6, 3] += 2 * VREF
    try:
        ripple.residue_disturbance(table(), residues)
    except ValueError:
        return
    raise AssertionError("a residue two references away from 2 r(k-1) was accepted")


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
