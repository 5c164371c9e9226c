import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harness  # noqa: E402

import model  # noqa: E402
import model_figures  # noqa: E402

LSB = model_figures.LSB


def ideal_edges():
    return [edge * LSB for edge in model_figures.EDGES]


def record(edges, falls=0):
    lines = [f"falls {falls}"] + [f"transition {edge} {volts:.9f}" for edge, volts in zip(model_figures.EDGES, edges)]
    return "\n".join(lines + ["done"]) + "\n"


def fails(call, *arguments):
    try:
        call(*arguments)
    except (model_figures.ModelError, ValueError):
        return True
    return False


# LINEARITY
def test_ideal_edges_are_linear():
    dnl, inl = model_figures.linearity(model_figures.read_transitions(record(ideal_edges())))
    assert dnl < 1e-6 and inl < 1e-6


def test_gain_error_leaves_end_point_fit_linear():
    dnl, inl = model_figures.linearity([1.01 * edge + 0.003 for edge in ideal_edges()])
    assert dnl < 1e-6 and inl < 1e-6


def test_one_edge_moved():
    # edge 10 a third of a code late: code 9 is 0.3 wide too much and code 10 too little
    edges = ideal_edges()
    edges[127 + 10] += 0.3 * LSB
    dnl, inl = model_figures.linearity(edges)
    assert abs(dnl - 0.3) < 1e-6 and abs(inl - 0.3) < 1e-6


def test_larger_move_wins_in_both_orders():
    for first, second in ((0.2, -0.4), (-0.4, 0.2)):
        edges = ideal_edges()
        edges[50] += first * LSB
        edges[200] += second * LSB
        dnl, inl = model_figures.linearity(edges)
        assert abs(dnl - 0.4) < 1e-6 and abs(inl - 0.4) < 1e-6


def test_missing_edge_fails():
    text = record(ideal_edges()).replace("transition 5 ", "transition_ 5 ")
    assert fails(model_figures.read_transitions, text)


def test_uncrossed_edge_fails():
    text = record(ideal_edges()).replace(f"transition 127 {127 * LSB:.9f}", "transition 127 none")
    assert fails(model_figures.read_transitions, text)


def test_garbled_edge_fails():
    text = record(ideal_edges()).replace(f"transition 3 {3 * LSB:.9f}", "transition 3 0.0082x")
    assert fails(model_figures.read_transitions, text)


def test_falling_ramp_fails():
    assert fails(model_figures.read_transitions, record(ideal_edges(), falls=2))


def test_no_ramp_count_fails():
    assert fails(model_figures.read_transitions, record(ideal_edges()).replace("falls 0\n", ""))


# SPECTRUM
def quantized_sine(bits, cycles=1031, points=4096):
    step = 2.0 / 2 ** bits
    return [math.floor(0.98 * math.sin(2 * math.pi * cycles * n / points) / step) for n in range(points)]


def test_enob_of_ideal_eight_bits():
    # 8 bits at 0.98 of full scale: 8 + log2(0.98), about 7.97
    assert abs(model_figures.enob(quantized_sine(8), 1031) - 7.97) < 0.06


def test_enob_of_seven_bits():
    assert abs(model_figures.enob(quantized_sine(7), 1031) - 6.97) < 0.06


def test_incoherent_record_fails():
    assert fails(model_figures.enob, quantized_sine(8, cycles=1024), 1024)


def test_short_record_fails():
    text = "\n".join(f"sample {n} {code}" for n, code in enumerate(quantized_sine(8)[:4095]))
    assert fails(model_figures.read_samples, text, 4096)


# AGREEMENT
def test_agreement_both_orders():
    assert model_figures.agreement([1, 2, 3, -4], [1, 3, 3, -6]) == 2
    assert model_figures.agreement([1, 3, 3, -6], [1, 2, 3, -4]) == 2


def test_agreement_of_unequal_lists_fails():
    assert fails(model_figures.agreement, [1, 2], [1, 2, 3])


def test_levels_read_in_order():
    text = "code 1 0.71 5\ncode 0 0.69 -4\ndone\n"
    assert model_figures.read_codes(text, 2) == [-4, 5]
    assert fails(model_figures.read_codes, text, 3)


# BLOCK FIGURES
def test_settling_takes_the_largest_step_in_both_orders():
    large, small = "1.04965 1.05", "0.7002 0.7001"
    for text in (f"# header\n{large}\n{small}\n", f"{small}\n{large}\n"):
        assert abs(model.settling_error(text) - 0.00035 / 0.35) < 1e-9


def test_garbled_settling_fails():
    assert fails(model.settling_error, "1.04965\n")
    assert fails(model.settling_error, "# header only\n")


def test_ratio_from_slope():
    errors = {"high": 0.01, "low": -0.02}
    ideal = model.model_parameters(1e12, 0.5, (2.0, 2.0), (0.001, -0.002), 0.0, errors)
    assert abs(ideal["ratio_a"] - 1.0) < 1e-9
    assert ideal["offset_a"] == 0.001 and ideal["offset_b"] == -0.002
    # a loop gain of 1000 and 0.1 % left unsettled take 0.2 % off a slope of 2
    lossy = model.model_parameters(2000.0, 0.5, (2.0 * 1000 / 1001 * 0.999, 1.996), (0.0, 0.0), 0.001, errors)
    assert abs(lossy["ratio_a"] - 1.0) < 1e-9
    assert lossy["ratio_b"] < lossy["ratio_a"]
    assert lossy["error_mid"] == -0.02


# OFFSETS FROM THE CONVERTER'S RESIDUES
def synthetic_residues(inputs, gain, ratios, first, pair_a, pair_b):
    """Residues of the model's doubling with thresholds at +-Vref/4, and the offsets given."""
    vref = model_figures.VREF
    runs = []
    for value in inputs:
        previous, stored = value, []
        for period in range(1, 8):
            digit = 1 if previous > vref / 4 else -1 if previous < -vref / 4 else 0
            ratio = ratios[0] if period % 2 else ratios[1]
            offset = first if period == 1 else pair_a if period % 2 else pair_b
            previous = gain * ((1 + ratio) * previous - ratio * digit * vref) + offset
            stored.append(previous)
        runs.append(stored)
    return runs


SIXTEEN_INPUTS = [(index - 7.5) / 7.5 * 0.9 * 0.35 for index in range(16)]


def test_offsets_known_answer():
    gain, ratios = 0.9995, (1.002, 0.998)
    runs = synthetic_residues(SIXTEEN_INPUTS, gain, ratios, 0.003, -0.001, 0.002)
    found = model_figures.residue_offsets(SIXTEEN_INPUTS, runs, gain, ratios)
    assert abs(found["first"] - 0.003) < 1e-9, found
    assert abs(found["a"] + 0.001) < 1e-9, found
    assert abs(found["b"] - 0.002) < 1e-9, found


def test_offsets_keep_the_pairs_apart():
    gain, ratios = 1.0, (1.0, 1.0)
    runs = synthetic_residues(SIXTEEN_INPUTS, gain, ratios, 0.0, 0.002, -0.002)
    found = model_figures.residue_offsets(SIXTEEN_INPUTS, runs, gain, ratios)
    assert found["a"] > 0.0019 and found["b"] < -0.0019, found
    runs = synthetic_residues(SIXTEEN_INPUTS, gain, ratios, 0.0, -0.002, 0.002)
    found = model_figures.residue_offsets(SIXTEEN_INPUTS, runs, gain, ratios)
    assert found["a"] < -0.0019 and found["b"] > 0.0019, found


def test_offsets_of_garbled_residues_fail():
    runs = synthetic_residues(SIXTEEN_INPUTS, 1.0, (1.0, 1.0), 0.0, 0.0, 0.0)
    cases = [(SIXTEEN_INPUTS, [run[:6] for run in runs]), (SIXTEEN_INPUTS[:15], runs), ([], []),
             (SIXTEEN_INPUTS, [[0.9] * 7 for _ in runs])]
    for inputs, residues in cases:
        try:
            model_figures.residue_offsets(inputs, residues, 1.0, (1.0, 1.0))
        except model_figures.ModelError:
            continue
        raise AssertionError(f"accepted {len(inputs)} inputs against {len(residues)} residue lists")


def test_difference_counts_and_signs():
    assert model_figures.difference([1, 2, 3, 4], [1, 1, 3, 2]) == (2, 0.75)
    assert model_figures.difference([1, 1, 3, 2], [1, 2, 3, 4]) == (2, -0.75)
    try:
        model_figures.difference([1, 2], [1])
    except model_figures.ModelError:
        return
    raise AssertionError("unequal code lists were accepted")


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
