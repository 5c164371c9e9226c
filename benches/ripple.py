"""Largest code shift and residue disturbance of the sixteen-level test under supply ripple: a clean and a rippled run, one process each."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import convert_error  # noqa: E402
import converter_deck  # noqa: E402
import ngspice_run  # noqa: E402

FIXTURE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "converter_fixture.spice")


def fixture_seconds(name):
    """A time .param of the converter fixture in ns, so the edges follow its clock."""
    found = re.search(rf"(?m)^\.param\b.*\b{name}=([0-9.]+)n\b", open(FIXTURE).read())
    if not found:
        raise ValueError(f"no .param {name} in ns in {FIXTURE}")
    return float(found[1] + "e-9")


def fixture_count(name):
    """An integer .param of the converter fixture."""
    found = re.search(rf"(?m)^\.param\b.*\b{name}=([0-9]+)\s*$", open(FIXTURE).read())
    if not found:
        raise ValueError(f"no integer .param {name} in {FIXTURE}")
    return int(found[1])


TCLK = fixture_seconds("tclk")
FIRST_EDGE = fixture_count("first_edge")
TSTART = fixture_seconds("tstart")
TCONV = 64 * TCLK
CONVERSIONS = 17
EDGE = 5e-9
SWING = 0.030
PERIODS = range(1, 8)


def conversion_start(index):
    return TSTART + FIRST_EDGE * TCLK + index * TCONV


def sampling_instant(index, period=1):
    """Tick 6 of a period, where the sampling pair's top plates open on that period's residue."""
    return conversion_start(index) + (8 * period + 6) * TCLK


def edge_offsets(frequency):
    """How far an edge lies ahead of the first residue's sampling instant, level by level.

    A 1 MHz ripple phase-stepped by 1/16 of its period would put every edge on an even tick, so the
    offset instead walks from 0 to 60 ns in 4 ns steps; at 10 MHz it walks over half a period.
    """
    step = min(4e-9, 0.5 / frequency / 16)
    return [level * step for level in range(16)]


def waveform(vdd, frequency):
    """PWL points of the rippled supply. Edges alternate rising and falling from level to level."""
    period = 1 / frequency
    high, low = vdd + SWING / 2, vdd - SWING / 2
    offsets = edge_offsets(frequency)
    points, level = [], None
    for index in range(CONVERSIONS):
        number = max(index - 1, 0)
        rising = number % 2 == 0
        anchor = sampling_instant(index) - offsets[number]
        start, end = conversion_start(index), conversion_start(index + 1)

        def value(time):
            phase = ((time - anchor) % period) / period
            return high if (phase < 0.5) == rising else low

        first = value(start + 2 * EDGE)
        if level is None:
            points.append((0.0, first))
        elif first != level:
            points += [(start, level), (start + EDGE, first)]
        level = first
        edge = anchor - period * int((anchor - start) / period + 2)
        while edge < end:
            for middle in (edge, edge + period / 2):
                if start + 3 * EDGE < middle - EDGE / 2 and middle + EDGE / 2 < end - EDGE:
                    after = value(middle + EDGE)
                    points += [(middle - EDGE / 2, level), (middle + EDGE / 2, after)]
                    level = after
            edge += period
    return points


def shift_lsb(clean, rippled):
    """Largest |code difference| between the two runs, level by level."""
    if len(clean) != len(rippled) or not clean:
        raise ValueError(f"{len(clean)} clean codes against {len(rippled)} rippled ones")
    return max(abs(a - b) for a, b in zip(clean, rippled))


# RESIDUE DISTURBANCE
def residue_name(index, period):
    return f"residue_{index}_{period}"


def residue_measures():
    """Control lines that read vout less vmid at every sampling instant of the sixteen valid conversions."""
    lines = ["let stored = v(xdut.vout) - v(vmid)"]
    for index in range(1, CONVERSIONS):
        for period in PERIODS:
            lines.append(f"meas tran {residue_name(index, period)} find stored at={sampling_instant(index, period):.9e}")
    return lines


def read_residues(text):
    """Stored residues by (conversion, period) from a log; every one must have been measured."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(residue_\d+_\d+)\s*=\s*(\S+)", text):
        try:
            found[name] = float(number)
        except ValueError:
            raise ValueError(f"{name} reads {number!r}, not a number") from None
    residues, missing = {}, []
    for index in range(1, CONVERSIONS):
        for period in PERIODS:
            name = residue_name(index, period)
            if name in found:
                residues[index, period] = found[name]
            else:
                missing.append(name)
    if missing:
        raise ValueError(f"no value for {len(missing)} residues, first {missing[0]}")
    return residues


def input_referred(value, residues):
    """Each residue of one conversion as an input, r(k) / 2^k with the digits taken so far added back.

    The digits are read from the residues themselves, d(k) = round((2 r(k-1) - r(k)) / Vref), so a run
    that took another digit near a threshold is compared on what it stores and not on the redundancy.
    """
    inputs, previous, digits = [], value, 0.0
    for period, residue in enumerate(residues, start=1):
        digit = round((2 * previous - residue) / convert_error.VREF)
        if digit not in (-1, 0, 1):
            raise ValueError(f"period {period}: residue {residue:.4f} V after {previous:.4f} V is no RSD step")
        digits = 2 * digits + digit
        inputs.append((residue + digits * convert_error.VREF) / 2 ** period)
        previous = residue
    return inputs


def residue_disturbance(clean, rippled):
    """Largest |rippled - clean| stored residue, referred to the input in LSB, with its conversion and period."""
    worst = None
    for index in range(1, CONVERSIONS):
        value = convert_error.level(index - 1)
        calm = input_referred(value, [clean[index, period] for period in PERIODS])
        moved = input_referred(value, [rippled[index, period] for period in PERIODS])
        for period, a, b in zip(PERIODS, calm, moved):
            size = abs(b - a) / convert_error.LSB
            if worst is None or size > worst[0]:
                worst = (size, index, period)
    return worst


# DECKS
def deck(root, header, netlist, supply):
    fixture = open(FIXTURE).read()
    control = re.search(r"(?ms)^\.control.*?^\.endc", open(os.path.join(root, "benches", "convert.sp")).read())[0]
    control = control[:-len(".endc")] + "\n".join(residue_measures()) + "\n.endc"
    title = "semper-cycle sixteen levels, supply " + supply.split()[0]
    return converter_deck.build(root, header, netlist, title, [".param fast=1", fixture, ".save v(xdut.vout) v(vmid)", supply,
                                                               "rdd vdd_s vdd 1", control])


def simulate(folder, name, text):
    text = ngspice_run.run_deck(folder, name, text)
    return convert_error.read_codes(text), read_residues(text)


def main(argv):
    frequency = float(argv[1])
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    converter_deck.link_controller(root, folder)
    points = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in waveform(vdd, frequency))
    clean, clean_residues = simulate(folder, "clean", deck(root, header, netlist, "vdd_src vdd_s 0 {vdd}"))
    rippled, rippled_residues = simulate(folder, "rippled", deck(root, header, netlist, f"vdd_src vdd_s 0 pwl({points})"))
    print("clean codes: " + " ".join(map(str, clean)))
    print("rippled codes: " + " ".join(map(str, rippled)))
    print(f"shift_lsb = {shift_lsb(clean, rippled)}")
    size, index, period = residue_disturbance(clean_residues, rippled_residues)
    print(f"largest residue disturbance in conversion {index}, period {period}")
    print(f"residue_disturbance_lsb = {size:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError, IndexError, RuntimeError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        sys.exit(1)
