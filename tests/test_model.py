import math
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harness  # noqa: E402

import convert_error  # noqa: E402
import model_figures  # noqa: E402

VVP = os.path.join(HERE, "..", "build", "model", "model_tb.vvp")
VMID = 0.7
LSB = model_figures.LSB
SIXTEEN = [convert_error.level(index) for index in range(convert_error.LEVELS)]


def convert_folder(inputs, *parameters):
    with tempfile.TemporaryDirectory() as folder:
        return convert(folder, inputs, *parameters)


def convert(folder, inputs, *parameters):
    """Codes of the model for inputs given above vmid, in volts."""
    path = os.path.join(folder, "inputs.txt")
    with open(path, "w") as handle:
        handle.write("".join(f"{VMID + value:.9f}\n" for value in inputs))
    done = subprocess.run(["vvp", "-n", VVP, "+test=levels", "+inputs=" + path, *parameters],
                          capture_output=True, text=True, check=True)
    return model_figures.read_codes(done.stdout, len(inputs))


def ideal(inputs):
    return [max(-128, min(127, math.floor(value / LSB))) for value in inputs]


def test_ideal_model_gives_floor():
    # 2.8 mV is just over one code; the range ends clip to -128 and 127
    inputs = SIXTEEN + [0.0028, -0.0028, 0.349, -0.349, 0.4, -0.4]
    return convert_folder(inputs) == ideal(inputs)


def test_last_digit_with_high_comparator_75_mv_high():
    # Residues 5, 10, 20, 40, 80 and 160 mV take d = 0, so r7 = 320 mV and the decision at vmid gives
    # the last code: floor(2.5 mV / 2.734 mV) = 0, and 2.8 mV gives 1.
    codes = convert_folder([0.0025, 0.0028], "+error_high=0.075")
    return codes == [0, 1]


def test_offset_of_two_codes():
    # 5.47 mV on both pairs is two codes; residue offsets add up over seven doublings to 127/128 of it, and no level
    # of the sixteen lies within 0.02 LSB above a code edge, so every code moves by exactly two
    plain = convert_folder(SIXTEEN)
    moved = convert_folder(SIXTEEN, "+offset_a=0.00547", "+offset_b=0.00547")
    return [b - a for a, b in zip(plain, moved)] == [2] * 16


def test_thresholds_inside_the_redundancy():
    inputs = [value + 0.3 * LSB for value in SIXTEEN]
    for signs in ("+error_high=0.08 +error_low=0.08", "+error_high=-0.08 +error_low=-0.08", "+error_high=0.08 +error_low=-0.08"):
        if convert_folder(inputs, *signs.split()) != ideal(inputs):
            return False
    return True


def test_thresholds_beyond_the_redundancy_break_codes():
    # 120 mV high puts a residue of 0.46 V beyond the next stage's reach
    inputs = [0.001 * step for step in range(-340, 341, 7)]
    return convert_folder(inputs, "+error_high=0.12") != ideal(inputs)


def reference(value, ratios, offsets, error_high, error_low, first=None):
    """The cyclic conversion written out: seven ternary digits, then the low comparator at vmid (error_mid = error_low).

    Period 1 takes the offset first where one is given, and pair A's own offset otherwise.
    """
    vref, sum_digits, residue = 0.35, 0, value
    for period in range(1, 8):
        digit = (residue > vref / 4 + error_high) - (residue <= -vref / 4 + error_low)
        sum_digits += digit * 2 ** (7 - period)
        pair = 0 if period % 2 else 1
        offset = first if period == 1 and first is not None else offsets[pair]
        residue = (1 + ratios[pair]) * residue - ratios[pair] * digit * vref + offset
    return sum_digits - 1 + (residue > error_low)


def test_against_written_out_conversion():
    inputs = [0.0011 * step - 0.3437 for step in range(0, 625, 3)]
    for ratios, offsets, high, low in (((1.01, 0.99), (0.0, 0.0), 0.0, 0.0), ((1.0, 1.004), (0.003, -0.001), 0.04, -0.03),
                                       ((0.995, 0.995), (-0.002, 0.0025), -0.05, 0.06)):
        codes = convert_folder(inputs, f"+ratio_a={ratios[0]}", f"+ratio_b={ratios[1]}", f"+offset_a={offsets[0]}",
                               f"+offset_b={offsets[1]}", f"+error_high={high}", f"+error_low={low}", f"+error_mid={low}")
        expected = [reference(value, ratios, offsets, high, low) for value in inputs]
        if codes != expected:
            print([(value, a, b) for value, a, b in zip(inputs, codes, expected) if a != b][:5])
            return False
    return True


def test_first_doubling_offset_against_written_out_conversion():
    inputs = [0.0011 * step - 0.3437 for step in range(0, 625, 5)]
    ratios, offsets, first = (1.002, 0.997), (0.0015, -0.002), 0.006
    codes = convert_folder(inputs, f"+ratio_a={ratios[0]}", f"+ratio_b={ratios[1]}", f"+offset_a={offsets[0]}",
                           f"+offset_b={offsets[1]}", f"+offset_first={first}")
    expected = [reference(value, ratios, offsets, 0.0, 0.0, first) for value in inputs]
    assert codes == expected, [(value, a, b) for value, a, b in zip(inputs, codes, expected) if a != b][:5]
    # the same offset on pair A's later doublings instead gives other codes
    assert codes != [reference(value, ratios, (first, offsets[1]), 0.0, 0.0) for value in inputs]


def test_first_doubling_offset_of_one_code():
    # 5.47 mV in period 1 alone is 2.735 mV at the input, one code and 0.0004 LSB
    plain = convert_folder(SIXTEEN)
    moved = convert_folder(SIXTEEN, "+offset_first=0.00547")
    assert [b - a for a, b in zip(plain, moved)] == [1] * 16


def sine_enob(*parameters):
    done = subprocess.run(["vvp", "-n", VVP, "+test=sine", "+points=1024", "+cycles=257", *parameters],
                          capture_output=True, text=True, check=True)
    return model_figures.enob(model_figures.read_samples(done.stdout, 1024), 257)


def test_sine_noise_of_one_lsb():
    # 1 LSB rms beside the 0.29 LSB of quantization takes ENOB from 8 to about 8 - log2(1.04 / 0.289) = 6.15 bits;
    # half or twice that noise gives about 7.0 or 5.1
    clean = sine_enob()
    noisy = sine_enob(f"+noise={LSB}", "+seed=1")
    assert clean > 7.8, clean
    assert 5.85 < noisy < 6.45, noisy
    assert sine_enob(f"+noise={LSB}", "+seed=1") == noisy
    assert sine_enob("+noise=0", "+seed=1") == clean


def test_missing_input_file_fails():
    done = subprocess.run(["vvp", "-n", VVP, "+test=levels", "+inputs=/nonexistent/inputs.txt"], capture_output=True, text=True)
    return "done" not in done.stdout.split()


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
