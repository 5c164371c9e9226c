# semper-cycle

semper-cycle is an 8-bit cyclic RSD (redundant signed digit) analog-to-digital converter on SKY130 for the
telemetry channel of a power-management chip. It converts at 500 kS/s in fast mode or 62.5 kS/s in slow
mode, from a 1.62 to 1.98 V supply and from -40 to 125 C. One OTA and two pairs of MIM capacitors resolve
one digit a bit period. Two StrongARM comparators at vmid +- Vref/4 decide seven ternary digits, so
their offsets fall in the redundancy, and a last binary decision at vmid gives the eighth bit. The input
spans 0.35 to 1.05 V around a 0.7 V midpoint.

```
                     vrefp  vmid  vrefn                 vqp   vqn/vmid
                       |     |     |                     |       |
 vin --[in switches]--+  doubler core  +--- vout ---[mux]--+-> comparator high --+
                      |  pairs A and B |              ^    +-> comparator low  --+
                      |  OTA, 21 TGs   |   vin -------+                          |
                      +-------+--------+                                        v
 ibias --> bias bank --vbias--+                     phases, strobe   controller (SystemVerilog)
              ^ fast                                <-------------   clk, rst_n, mode in
              +--------------------------------------------------   code[7:0], valid out
```

## Results

Every figure below is from the transistor schematic: leaf cells netlisted from xschem, junction areas
on every MOS, estimated wire loads in the core, and the controller in Icarus through d_cosim. None is
from an extracted layout yet, and the model is not built yet. "signoff run" is the CI run of
`signoff run signoff/semper_cycle.toml`, which covers tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss,
1.62 V, 125 C) and ff_hot (ff, 1.98 V, 125 C).

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| convert_tt, sixteen levels in fast mode | 1 LSB | 0.4775 LSB | tt | signoff run |
| convert | 1 LSB | 0.4775 LSB | tt, ss_cold, ff_hot (0.46 at ss_hot) | signoff run |
| ripple, 30 mVpp at 1 MHz | 1 LSB | 1 LSB, met with no margin | every corner | signoff run |
| ripple_10mhz (stretch) | 1 LSB | 1 LSB | every corner | signoff run |
| doubler_gain, 8 mismatch samples, both modes | 0.25 % | 0.189 % | ff_hot, slow mode, sample 5 | signoff run |
| ota_gain, both modes | 66 dB | 70.85 dB | ss_cold, slow mode | signoff run |
| ota_phase_margin, both modes | 60 deg | 70.4 deg | ff_hot, fast mode | signoff run |
| comparator_high, 30 samples, mean +- 3 sigma | +-60 mV | -8.3 to 18.8 mV | tt | signoff run |
| comparator_low, 30 samples, mean +- 3 sigma | +-60 mV | -11.4 to 15.5 mV | tt | signoff run |
| power_fast | 900 uW | 322.5 uW | tt | signoff run |
| power_slow | 150 uW | 55.7 uW | tt | signoff run |
| model_dnl, model_inl, model_agreement, model_enob | | not built | | |
| controller_bench, controller_reset | | not built | | |
| flow_violations, flow_setup_slack, flow_hold_slack | | not built | | |

Review cases kept as the project's own rows:

| Row | Limit | Worst figure | Where | Run |
|---|---|---|---|---|
| ota_headroom, least vds - vdsat | 50 mV | 58.2 mV | ss_cold, 1.605 V, fast mode | signoff run |
| ota_swing, least gain over 0.35 to 1.05 V | 66 dB | 68.8 dB | ff_hot, fast mode | signoff run |
| tgate_ron_cold, worst on-resistance | 1 kOhm | 0.782 kOhm | ss_cold, 1.605 V | signoff run |
| tgate_ron_typical | 1 kOhm | 0.205 kOhm | tt | signoff run |
| core_step_settling, tick 6 against 8 ticks later | 0.02 % | 0.0289 %, missed (0.021 % at ss_hot, 0.0012 % at tt) | ff_hot | signoff run |
| sum_low and sum_high, summing node | 0.17 to 1.52 V | 0.380 to 1.109 V | ff_hot, tt | signoff run |
| comparator_resolve, 1 mV at vqn, vqp, vmid | 10 ns | 7.74 ns | ss_cold, 1.605 V | signoff run |

The RSD redundancy is shown by `make technique`: with vqp and vqn both moved by +50 mV, and again by
-50 mV, the sixteen codes at tt are the same as with the nominal thresholds (convert.error_lsb 0.4775
LSB both times, `signoff sim signoff/semper_cycle.toml convert --corner tt --at threshold_shift=0.05`
and `=-0.05`). Moved by +200 mV, past the 87.5 mV of redundancy, the same run gives 25.65 LSB.

One convert run (36 us of fast mode, one thread) took 2 min 41 s of CPU at ss_cold and 2 min 52 s at
ff_hot (`signoff sim ... convert`, schematic), under the 6 minutes allowed. `bash .ci/run` in a clean
clone, with an empty HOME, took 35.4 minutes of wall time and 270 CPU-minutes on 8 cores and ended in
SIGNOFF OPEN; the doubler's 64 runs at a reltol of 1e-5, the comparator's 30
mismatch samples and the sixteen ripple processes take most of it.

## Open items

signoff/pending lists what is not met or not built, and CI prints it. The real-number model, the
controller's self-checking and reset benches, the controller's OpenROAD flow, the core layout with
its extracted configuration, and the planted faults are not built yet, so their rows stand open.
The own row core_step_settling misses at ss_hot and ff_hot, where leakage through the open reset
switch moves the held output.

## Use

The project needs the sign-off command `signoff`, installed on the design machines at /opt/signoff,
with ngspice 45, xschem, Icarus Verilog 13 and the sky130A kit under `$PDK_ROOT`. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in
signoff/pending.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the leaf netlists and the controller, and converts the sixteen levels at tt, printing the codes |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests and `signoff run` on signoff/semper_cycle.toml, and prints signoff/pending |

Other targets: `make technique` (the converter with vqp and vqn displaced by +50 mV and by -50 mV),
`make unit` (tests of the measurement code).

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cap_array, tgate, comparator, bias_bank |
| spice/ | core.spice and semper_cycle.spice, the levels above the leaves |
| rtl/ | controller.sv |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | semper_cycle.toml, the specification's limits, the open items |
| tests/ | unit tests of the measurement code, with their cases |
| doc/ | design review findings, design failure notes |
