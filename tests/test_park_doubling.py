import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harness  # noqa: E402

import park_doubling  # noqa: E402

CASES = os.path.join(HERE, "cases")


def case(name):
    return park_doubling.read_run(open(os.path.join(CASES, f"park_{name}.log")).read())


def raises(function, *arguments):
    try:
        function(*arguments)
    except ValueError:
        return True
    return False


def test_known_answer():
    # 599.4 mV out for 300 mV in, with 2.4 mV of common offset: slope 1.998
    error = park_doubling.gain_error_pct(case("high"), case("low"))
    assert abs(error - -0.1) < 1e-9, error


def test_offset_cancels():
    high, low = case("high"), case("low")
    for run in (high, low):
        run["output_v"] += 0.010
    assert abs(park_doubling.gain_error_pct(high, low) - -0.1) < 1e-9


def test_sign_follows_the_slope():
    high, low = case("high"), case("low")
    high["output_v"], low["output_v"] = 0.3033, -0.2973
    assert abs(park_doubling.gain_error_pct(high, low) - 0.1) < 1e-9


def test_swapped_sides_fail():
    assert raises(park_doubling.gain_error_pct, case("low"), case("high"))


def test_equal_inputs_fail():
    high = case("high")
    assert raises(park_doubling.gain_error_pct, high, dict(high))


def test_run_figures():
    run = case("low")
    assert run["input_v"] == -0.15 and run["output_v"] == -0.2973 and run["sum_min_v"] == 0.437


def test_lowest_sum_in_both_orders():
    high, low = case("high"), case("low")
    assert park_doubling.lowest_sum([high, low]) == 0.437
    assert park_doubling.lowest_sum([low, high]) == 0.437
    assert raises(park_doubling.lowest_sum, [])


def test_garbled_fails():
    assert raises(case, "garbled")


def test_missing_fails():
    assert raises(case, "missing")


def test_empty_log_fails():
    assert raises(park_doubling.read_run, "")


def test_twice_printed_fails():
    text = open(os.path.join(CASES, "park_high.log")).read()
    assert raises(park_doubling.read_run, text + "output_v = 0.31\n")


def test_other_sequence_fails():
    assert raises(case, "late")


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
