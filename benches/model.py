"""Block runs at the corner, then the real-number model's linearity, spectrum and agreement with the transistors."""

import itertools
import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import comparator_error  # noqa: E402
import convert_error  # noqa: E402
import converter_deck  # noqa: E402
import doubler_fit  # noqa: E402
import model_figures  # noqa: E402
import ngspice_run  # noqa: E402
import ripple  # noqa: E402

VMID = 0.700

# SPREADS ABOUT THE NOMINAL
# Three sigma about the mean of two 30-sample runs at tt on the drawn cells of commit 521c22f: the comparator
# rows' run (signoff sim of the comparator bench: high -14.22 to 32.13 mV, low -10.26 to 9.71 mV) and the
# residue offset's run (make offset-run: -14.06 to 19.39 mV).
COMPARATOR_SPREAD = {"high": 0.023179, "low": 0.009982}
OFFSET_SPREAD = 0.016720
LADDER = 0.005
ROW_BOUND = 0.060

# The model needs the comparators' trip points to a few millivolts only, so the search spans 51.2 mV either
# side of each threshold and four halvings leave a bracket of 6.4 mV.
COMPARATOR_SPAN, COMPARATOR_HALVINGS = 0.0512, 4

SINE_POINTS, SINE_CYCLES = 4096, 1031
NOISE_SEED = 1


# NGSPICE RUNS
def body(path):
    """A deck without its title line, its own includes or its .end: the netlist from signoff holds every cell."""
    lines = open(path).read().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include") and line.strip().lower() != ".end")


def simulate(folder, name, title, text):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    fast = float(os.environ["SIGNOFF_FAST"])
    # The last .param of a name wins in ngspice, so the mode comes after the deck's own default.
    deck = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', text, f".param fast={fast:g}", ".end", ""])
    return ngspice_run.run_deck(folder, name, deck)


def figure(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise ValueError(f"no {name} in the log")
    return float(found[-1])


def ota_run(root, folder):
    text = simulate(folder, "ota", "model block run: OTA in the amplify state", body(os.path.join(root, "benches", "ota.sp")))
    return 10 ** (figure(text, "gain_db") / 20), figure(text, "feedback_factor")


def doubler_run(root, folder):
    """Slopes and intercepts of both pairs and the share of the largest step still missing at tick 6."""
    deck = body(os.path.join(root, "benches", "doubler.sp"))
    settling = """
echo "# output_tick6 output_tick8" > settling_points.txt
let k = 1
while k < 7
  let start = k * 24 * per_tick
  let at_six = v(vout)[start + 14 * per_tick]
  let at_end = v(vout)[start + 16 * per_tick - 1]
  echo "$&at_six $&at_end" >> settling_points.txt
  let k = k + 1
end
.endc"""
    deck = re.sub(r"(?m)^\.endc", lambda match: settling, deck, count=1)
    simulate(folder, "doubler", "model block run: core doubling", deck)
    points = doubler_fit.read_points(os.path.join(folder, doubler_fit.POINTS_FILE))
    slope_a, intercept_a = doubler_fit.fit_line(points["A"])
    slope_b, intercept_b = doubler_fit.fit_line(points["B"])
    settling = settling_error(open(os.path.join(folder, "settling_points.txt")).read())
    return (slope_a, slope_b), (intercept_a, intercept_b), settling


def settling_error(text):
    """Missing share of the largest output step at tick 6, taken against the output just before tick 8."""
    pairs = []
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"garbled settling line {line!r}")
        pairs.append(tuple(map(float, words)))
    if not pairs:
        raise ValueError("no settling points")
    at_six, at_end = max(pairs, key=lambda pair: abs(pair[1] - VMID))
    return abs(at_end - at_six) / abs(at_end - VMID)


def comparator_run(root, folder):
    """Nominal decision error of each comparator, the worse of the vin and vout paths, in volts."""
    deck = body(os.path.join(root, "benches", "comparator.sp"))
    deck, steps = re.subn(r"(?m)^let steps = \d+$", f"let steps = {COMPARATOR_HALVINGS}", deck)
    deck, spans = re.subn(r"(?m)^let span = \S+$", f"let span = {COMPARATOR_SPAN}", deck)
    if steps != 1 or spans != 1:
        raise ValueError("the comparator deck has no step count or span")
    simulate(folder, "comparator", "model block run: comparator decision error", deck)
    errors = {}
    for comparator in comparator_error.COMPARATORS:
        each = []
        for path in comparator_error.PATHS:
            rows = comparator_error.read_record(os.path.join(folder, f"comparator_{comparator}_{path}.txt"))
            error, inside = comparator_error.decision_error(rows)
            if not inside:
                raise ValueError(f"comparator {comparator} on {path} never changed its decision")
            each.append(error)
        errors[comparator] = max(each, key=abs)
    return errors


def converter_run(root, folder):
    """Codes of the sixteen-level test on the transistors in fast mode, and every stored residue."""
    converter_deck.link_controller(root, folder)
    fixture = open(os.path.join(root, "benches", "converter_fixture.spice")).read()
    control = re.search(r"(?ms)^\.control.*?^\.endc", open(os.path.join(root, "benches", "convert.sp")).read())[0]
    control = control[:-len(".endc")] + "\n".join(ripple.residue_measures()) + "\n.endc"
    supply = "vdd_src vdd_s 0 {vdd}\nrdd vdd_s vdd 1"
    fast = float(os.environ["SIGNOFF_FAST"])
    deck = converter_deck.build(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                "model agreement run: sixteen levels on the transistors",
                                [fixture, ".save v(xdut.vout) v(vmid)", supply, control, f".param fast={fast:g}"])
    text = ngspice_run.run_deck(folder, "converter", deck)
    stored = ripple.read_residues(text)
    residues = [[stored[index, period] for period in ripple.PERIODS] for index in range(1, ripple.CONVERSIONS)]
    return convert_error.read_codes(text), residues


# MODEL RUNS
def run_model(root, folder, name, parameters, test, extra=()):
    vvp = os.path.join(root, "build", "model", "model_tb.vvp")
    if not os.path.exists(vvp):
        raise OSError(f"no {vvp}: run make first")
    arguments = [f"+{key}={value:.9g}" for key, value in parameters.items()]
    done = subprocess.run(["vvp", "-n", vvp, f"+test={test}", *arguments, *extra], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{name}.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0 or not re.search(r"(?m)^done$", done.stdout):
        raise RuntimeError(f"the model run {name} failed, see model_{name}.log")
    return done.stdout


def model_parameters(ota_gain, beta, slopes, offsets, settling, errors):
    """The doubler's capacitor ratio is what the measured slope leaves once loop gain and settling are taken out."""
    loop = ota_gain * beta / (1 + ota_gain * beta) * (1 - settling)
    return {"ota_gain": ota_gain, "feedback_factor": beta, "settling_error": settling,
            "ratio_a": slopes[0] / loop - 1, "ratio_b": slopes[1] / loop - 1,
            "offset_a": offsets[0], "offset_b": offsets[1],
            "error_high": errors["high"], "error_low": errors["low"], "error_mid": errors["low"]}


def displaced(nominal, high_error, low_error, signs):
    """Thresholds moved by their error and the ladder, and the residue offset by its spread, in the signs given."""
    high, low, offset = signs
    moved = dict(nominal)
    moved.update(error_high=high_error(high), error_low=low_error(low), error_mid=low_error(low),
                 vqp_error=high * LADDER, vqn_error=low * LADDER,
                 offset_first=nominal["offset_first"] + offset * OFFSET_SPREAD,
                 offset_a=nominal["offset_a"] + offset * OFFSET_SPREAD,
                 offset_b=nominal["offset_b"] + offset * OFFSET_SPREAD)
    return moved


def worst_linearity(root, folder, label, nominal, high_error, low_error):
    """Largest |DNL| and |INL| over every combination of signs, with the combination that gave each."""
    worst_dnl, worst_inl = (-1.0, None), (-1.0, None)
    for signs in itertools.product((1, -1), repeat=3):
        name = label + "_" + "".join("p" if sign > 0 else "m" for sign in signs)
        text = run_model(root, folder, name, displaced(nominal, high_error, low_error, signs), "transitions", ["+fast=1"])
        dnl, inl = model_figures.linearity(model_figures.read_transitions(text))
        if dnl > worst_dnl[0]:
            worst_dnl = (dnl, name)
        if inl > worst_inl[0]:
            worst_inl = (inl, name)
    return worst_dnl, worst_inl


def noise_run(root, folder):
    """Input-referred noise estimate of the noise row, in volts rms."""
    text = simulate(folder, "noise", "model block run: input-referred noise", body(os.path.join(root, "benches", "noise.sp")))
    return figure(text, "input_uv_rms") * 1e-6


def main():
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    fast = float(os.environ["SIGNOFF_FAST"]) > 0.5

    # BLOCK RUNS
    ota_gain, beta = ota_run(root, folder)
    slopes, offsets, settling = doubler_run(root, folder)
    errors = comparator_run(root, folder)
    noise = noise_run(root, folder)
    nominal = model_parameters(ota_gain, beta, slopes, offsets, settling, errors)

    # OFFSETS THAT THE CONVERTER SEES
    # Pair A's offset depends on what it sampled. The doubler bench feeds pair A from vin, as period 0 does,
    # but in periods 3, 5 and 7 pair A samples vout through the same switches as pair B. In fast mode every
    # doubling of the sixteen-level run on the transistors is read back from its stored residues, and the
    # model takes those offsets. Slow mode has no converter run in this bench, so pair A's intercept stands
    # for the first doubling and pair B's, taken from pair A's output, for every later one.
    if fast:
        transistors, residues = converter_run(root, folder)
        gain = ota_gain * beta / (1 + ota_gain * beta) * (1 - settling)
        seen = model_figures.residue_offsets([convert_error.level(index) for index in range(convert_error.LEVELS)],
                                             residues, gain, (nominal["ratio_a"], nominal["ratio_b"]))
        print(f"doubler intercepts: pair A {1000 * offsets[0]:.3f} mV, pair B {1000 * offsets[1]:.3f} mV")
        print(f"converter offsets: first doubling {1000 * seen['first']:.3f} mV, pair A later {1000 * seen['a']:.3f} mV, "
              f"pair B {1000 * seen['b']:.3f} mV")
        print(f"offset_first_mv = {1000 * seen['first']:.4f}")
        print(f"offset_a_mv = {1000 * seen['a']:.4f}")
        print(f"offset_b_mv = {1000 * seen['b']:.4f}")
        intercepts = dict(nominal)
        nominal.update(offset_first=seen["first"], offset_a=seen["a"], offset_b=seen["b"])
    else:
        nominal.update(offset_first=offsets[0], offset_a=offsets[1], offset_b=offsets[1])
    for key, value in nominal.items():
        print(f"parameter {key} = {value:.6g}")

    # LINEARITY
    # The analog path of the model has no time in it, so the searches clock the controller in fast mode
    # with this mode's parameters; the sixteen levels below are converted in both sequences and must agree.
    def spread_high(sign):
        return errors["high"] + sign * COMPARATOR_SPREAD["high"]

    def spread_low(sign):
        return errors["low"] + sign * COMPARATOR_SPREAD["low"]

    def at_bound(sign):
        return sign * ROW_BOUND

    (dnl, dnl_case), (inl, inl_case) = worst_linearity(root, folder, "spread", nominal, spread_high, spread_low)
    print(f"largest DNL in {dnl_case}, largest INL in {inl_case}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    (dnl_bound, _), (inl_bound, _) = worst_linearity(root, folder, "bound", nominal, at_bound, at_bound)
    print(f"dnl_at_row_bound_lsb = {dnl_bound:.4f}")
    print(f"inl_at_row_bound_lsb = {inl_bound:.4f}")

    # SPECTRUM
    # ENOB without noise, then with the noise estimate as a seeded Gaussian on each input sample.
    sine = ["+fast=1", f"+points={SINE_POINTS}", f"+cycles={SINE_CYCLES}"]
    text = run_model(root, folder, "sine", nominal, "sine", sine)
    print(f"enob_bits = {model_figures.enob(model_figures.read_samples(text, SINE_POINTS), SINE_CYCLES):.3f}")
    print(f"noise_input_uv_rms = {1e6 * noise:.2f}")
    text = run_model(root, folder, "sine_noise", nominal, "sine", sine + [f"+noise={noise:.6e}", f"+seed={NOISE_SEED}"])
    print(f"enob_noise_bits = {model_figures.enob(model_figures.read_samples(text, SINE_POINTS), SINE_CYCLES):.3f}")

    # SIXTEEN LEVELS
    with open(os.path.join(folder, "levels.txt"), "w") as handle:
        handle.write("".join(f"{VMID + convert_error.level(index):.9f}\n" for index in range(convert_error.LEVELS)))

    def sixteen(name, parameters):
        codes = {}
        for sequence in (1, 0):
            text = run_model(root, folder, f"{name}_{sequence}", parameters, "levels", [f"+fast={sequence}", "+inputs=levels.txt"])
            codes[sequence] = model_figures.read_codes(text, convert_error.LEVELS)
        if codes[0] != codes[1]:
            raise ValueError(f"the model's codes differ between slow and fast sequencing: {codes[0]} against {codes[1]}")
        return codes[1]

    codes = sixteen("levels_fast", nominal)
    print("model codes: " + " ".join(map(str, codes)))

    # AGREEMENT
    if fast:
        print("transistor codes: " + " ".join(map(str, transistors)))
        print(f"agreement_lsb = {model_figures.agreement(codes, transistors)}")
        count, mean = model_figures.difference(codes, transistors)
        print(f"codes_differing = {count}")
        print(f"mean_difference_lsb = {mean:.4f}")
        before = sixteen("levels_intercepts", intercepts)
        count, mean = model_figures.difference(before, transistors)
        print("model codes with the doubler intercepts: " + " ".join(map(str, before)))
        print(f"intercepts_agreement_lsb = {model_figures.agreement(before, transistors)}")
        print(f"intercepts_codes_differing = {count}")
        print(f"intercepts_mean_difference_lsb = {mean:.4f}")

    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, IndexError, RuntimeError, model_figures.ModelError,
            comparator_error.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
