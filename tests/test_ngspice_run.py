import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import harness  # noqa: E402

import ngspice_run  # noqa: E402

DIVIDER = """divider
v1 top 0 1.8
r1 top mid 1k
r2 mid 0 2k
.control
op
print v(mid)
.endc
.end
"""


def test_divider_reads_back(tmp):
    text = ngspice_run.run_deck(tmp, "divider", DIVIDER)
    assert os.path.exists(os.path.join(tmp, "divider.cir"))
    value = float(text.split("v(mid) =")[1].split()[0])
    assert abs(value - 1.2) < 1e-6


def test_unknown_model_fails(tmp):
    try:
        ngspice_run.run_deck(tmp, "broken", DIVIDER.replace("r2 mid 0 2k", "m2 mid mid 0 0 no_such_model"))
    except RuntimeError:
        return True
    return False


def test_failed_measure_fails(tmp):
    deck = DIVIDER.replace("print v(mid)", "tran 1n 10n\nmeas tran cross when v(mid)=5")
    try:
        ngspice_run.run_deck(tmp, "measure", deck)
    except RuntimeError:
        return True
    return False


if __name__ == "__main__":
    sys.exit(harness.run(dict(globals())))
