"""Linearity, spectrum and agreement figures of the real-number model, from what its testbench prints."""

import math
import re

import numpy

VREF = 0.35
LSB = 2 * VREF / 256
EDGES = range(-127, 128)


class ModelError(Exception):
    pass


# TRANSITIONS
def read_transitions(text):
    """Code edges T(k), k = -127 .. 127, in volts above vmid; every edge must be present and found."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("transition "):
            continue
        words = line.split()
        if len(words) != 3:
            raise ModelError(f"garbled line {line!r}")
        if words[2] == "none":
            raise ModelError(f"code edge {words[1]} was never crossed")
        try:
            found[int(words[1])] = float(words[2])
        except ValueError:
            raise ModelError(f"garbled line {line!r}") from None
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise ModelError(f"no transition for {len(missing)} code edges, first {missing[0]}")
    falls = re.search(r"(?m)^falls (\d+)$", text)
    if not falls:
        raise ModelError("no ramp count of falling codes")
    if int(falls[1]):
        raise ModelError(f"the ramp's code fell {falls[1]} times, so the converter is not monotonic")
    return [found[edge] for edge in EDGES]


def linearity(edges):
    """Largest |DNL| and |INL| in LSB, end-point fit: the code width is the span of T over 254 codes."""
    if len(edges) != len(EDGES):
        raise ModelError(f"{len(edges)} code edges, not {len(EDGES)}")
    width = (edges[-1] - edges[0]) / (len(edges) - 1)
    if width <= 0:
        raise ModelError("the code edges do not rise")
    dnl = [(high - low) / width - 1 for low, high in zip(edges, edges[1:])]
    inl = [(edge - edges[0]) / width - number for number, edge in enumerate(edges)]
    return max(map(abs, dnl)), max(map(abs, inl))


# SPECTRUM
def read_samples(text, points):
    samples = {}
    for number, code in re.findall(r"(?m)^sample (\d+) (-?\d+)$", text):
        samples[int(number)] = int(code)
    if sorted(samples) != list(range(points)):
        raise ModelError(f"{len(samples)} sine samples, not {points}")
    return [samples[number] for number in range(points)]


def enob(codes, cycles):
    """ENOB from SINAD of a coherent record: the signal is bin `cycles`, DC is left out, the rest is noise and distortion."""
    points = len(codes)
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise ModelError(f"{cycles} cycles in {points} points is no coherent record")
    spectrum = numpy.abs(numpy.fft.rfft(numpy.asarray(codes, dtype=float))) ** 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if signal == 0.0 or noise == 0.0:
        raise ModelError("the record has no signal or no noise")
    sinad = 10 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02


# AGREEMENT
def read_codes(text, count):
    codes = {}
    for number, code in re.findall(r"(?m)^code (\d+) \S+ (-?\d+)$", text):
        codes[int(number)] = int(code)
    if sorted(codes) != list(range(count)):
        raise ModelError(f"{len(codes)} model codes, not {count}")
    return [codes[number] for number in range(count)]


def agreement(model, transistors):
    """Largest |model - transistor| code over the levels."""
    if len(model) != len(transistors) or not model:
        raise ModelError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    return max(abs(a - b) for a, b in zip(model, transistors))


def difference(model, transistors):
    """How many codes differ, and the mean of model - transistor code in LSB."""
    agreement(model, transistors)
    return sum(a != b for a, b in zip(model, transistors)), sum(a - b for a, b in zip(model, transistors)) / len(model)


# CONVERTER OFFSETS
def residue_offsets(inputs, residues, gain, ratios):
    """Offset of every doubling in the converter, from its stored residues, in volts.

    inputs[i] is conversion i's input less vmid and residues[i] its residues r(1) .. r(7) at tick 6.
    Each step is taken against the model's own doubling, r(k) = gain ((1 + C2/C1) r(k-1) - (C2/C1) d Vref)
    + offset, with r(0) the input and d read from the two residues. Pair A doubles in odd periods, and
    period 1 doubles what it sampled from vin. Returns the mean offset of period 1, of pair A's later
    periods and of pair B's, each over every conversion.
    """
    if not inputs or len(inputs) != len(residues):
        raise ModelError(f"{len(inputs)} inputs against {len(residues)} residue lists")
    groups = {"first": [], "a": [], "b": []}
    for value, stored in zip(inputs, residues):
        if len(stored) != 7:
            raise ModelError(f"{len(stored)} residues in a conversion, not 7")
        previous = value
        for period, residue in enumerate(stored, start=1):
            ratio = ratios[0] if period % 2 else ratios[1]
            digit = round((2 * previous - residue) / VREF)
            if digit not in (-1, 0, 1):
                raise ModelError(f"period {period}: residue {residue:.4f} V after {previous:.4f} V is no RSD step")
            offset = residue - gain * ((1 + ratio) * previous - ratio * digit * VREF)
            groups["first" if period == 1 else "a" if period % 2 else "b"].append(offset)
            previous = residue
    return {name: sum(values) / len(values) for name, values in groups.items()}
