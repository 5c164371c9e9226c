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
                      |  OTA, 21 sw.   |   vin -------+                          |
                      +-------+--------+                                        v
 ibias --> bias bank --vbias--+                     phases, strobe   controller (SystemVerilog)
              ^ fast                                <-------------   clk, rst_n, mode in
              +--------------------------------------------------   code[7:0], valid out
```

Every analog block is drawn in Magic: the core (OTA, capacitor array and switches) by layout/core.tcl,
the comparator by layout/comparator.tcl (one cell for both instances) and the bias bank by
layout/bias_bank.tcl, all from the drawing procedures of layout/basics.tcl. Every converter bench
simulates their extracted netlists. The switches on the summing node and the top plates (a_top, a_sum,
b_top, b_sum) are nMOS-only and sit in an isolated p-well on vmid, so their junctions neither leak at
125 C nor add body effect. The reset switch rst is a T-switch whose middle node is held at vmid while it
is open.

| Core | Comparator | Bias bank |
|---|---|---|
| ![The drawn core](layout/core.png) | ![The drawn comparator](layout/comparator.png) | ![The drawn bias bank](layout/bias_bank.png) |

## Results

"CI run" is the run of `bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on
signoff/semper_cycle.toml (kind models: converter benches on the extracted core, block benches on the
schematic) and on signoff/core.toml (kind analog: the drawn core alone, DRC, LVS and extraction). The
corners are tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and ff_hot (ff, 1.98 V, 125 C).
The column "From" says whether the figure comes from the extracted core (with the schematic comparators
and bias bank around it) or from the schematic.

| Row | Limit | Worst figure | Where | From | Run |
|---|---|---|---|---|---|
| convert_tt, sixteen levels in fast mode | 1 LSB | 0.4775 LSB | tt | extracted core | CI run |
| convert | 1 LSB | 0.51 LSB | ff_hot (0.46 to 0.4775 elsewhere) | extracted core | CI run |
| ripple, 30 mVpp at 1 MHz | 1 LSB | 1 LSB, met with no margin | every corner | extracted core | CI run |
| ripple_10mhz (stretch) | 1 LSB | 1 LSB | ss_cold (0 to 1 elsewhere) | extracted core | CI run |
| doubler_gain, 8 mismatch samples, both modes (both configurations) | 0.25 % | 0.1038 % | ss_cold, slow mode, sample 2 | extracted core | CI run |
| ota_gain, both modes | 66 dB | 69.87 dB | ss_cold, slow mode | schematic | CI run |
| ota_phase_margin, both modes | 60 deg | 68.94 deg | ff_hot, fast mode | schematic | CI run |
| comparator_high, 30 samples, mean +- 3 sigma | +-60 mV | -8.1 to 18.7 mV | tt | schematic | CI run |
| comparator_low, 30 samples, mean +- 3 sigma | +-60 mV | -11.4 to 15.4 mV | tt | schematic | CI run |
| power_fast | 900 uW | 289.5 uW | tt | extracted core | CI run |
| power_slow | 150 uW | 47.1 uW | tt | extracted core | CI run |
| model_dnl, both modes | 0.5 LSB | 0.063 LSB | ss_cold, slow mode | model, parameters from the extracted core | CI run |
| model_inl, both modes | 0.75 LSB | 0.079 LSB | ss_cold, slow mode | model, parameters from the extracted core | CI run |
| model_agreement, fast mode | 1 LSB | 1 LSB, met with no margin | every corner | model against the extracted core | CI run |
| model_enob (stretch), both modes | 7.5 bits | 7.966 bits | ff_hot, slow mode | model | CI run |
| controller_bench | 0 failures | 0 of 10,288 codes | | Icarus, controller in the model | CI run |
| controller_reset | 0 unknown | 0 | | Icarus, controller alone | CI run |
| flow_violations | 0 | 0 (routing DRC and antenna) | | OpenROAD, sky130hd | CI run |
| flow_setup_slack, 5 % derate | 0 ns | 7.259 ns | ss, 1.60 V, -40 C | OpenROAD, sky130hd | CI run |
| flow_hold_slack, 5 % derate | 0 ns | 0.162 ns | ff, 1.95 V, -40 C | OpenROAD, sky130hd | CI run |

The project's own rows, kept from the design review:

| Row | Limit | Worst figure | Where | From | Run |
|---|---|---|---|---|---|
| convert_mismatch, sixteen levels, 4 mismatch samples | 1 LSB | 0.495 LSB | tt, sample 2 | extracted core | CI run |
| core_step_settling, tick 6 against 8 ticks later, both modes | 0.02 % | 0.0157 % | ss_hot, fast mode | extracted core | CI run |
| sum_low and sum_high, summing node | 0.17 to 1.52 V | 0.521 to 1.139 V | ss_hot, ff_hot | extracted core | CI run |
| feedback_factor, whole load on sum, both modes | 0.37 | 0.453 | ff_hot, fast mode | schematic | CI run |
| reset_loop_margin, unity feedback through rst, both modes | 45 deg | 80.5 deg | ss_cold, fast mode | schematic | CI run |
| reset_loop_settling, error at tick 6 after a 0.35 V step | 0.01 % | 0.0006 % | ss_hot, fast mode | schematic | CI run |
| reset_loop_overshoot | 1 % | 0.0018 % | ss_cold, fast mode | schematic | CI run |
| ota_headroom, least vds - vdsat | 50 mV | 74.8 mV | ss_cold, 1.605 V, fast mode | schematic | CI run |
| ota_swing, least gain over 0.35 to 1.05 V | 66 dB | 69.14 dB | ff_hot, fast mode | schematic | CI run |
| tgate_ron_cold, over 0.35 to 1.05 V | 1 kOhm | 0.782 kOhm | ss_cold, 1.605 V | schematic | CI run |
| nswitch_ron_cold, within 20 mV of vmid | 1 kOhm | 0.532 kOhm | ss_cold, 1.605 V | schematic | CI run |
| tswitch_ron_cold, within 20 mV of vmid | 2 kOhm | 1.241 kOhm | ss_cold, 1.605 V | schematic | CI run |
| tgate_ron_typical | 1 kOhm | 0.205 kOhm | tt | schematic | CI run |
| comparator_resolve, 1 mV at vqn, vqp and vmid | 10 ns | 7.74 ns | ss_cold, 1.605 V | schematic | CI run |
| noise_input, estimate from .noise and kT/C, both modes | 0.3 LSB rms | 0.083 LSB rms (228 uV) | ff_hot, fast mode | schematic | CI run |

The ripple rows count whole codes. The ripple bench also prints the largest disturbance of the stored
residue at the sampling instants, referred to the input: 0.31 LSB under 1 MHz ripple (ff_hot) and
0.21 LSB under 10 MHz ripple (ff_hot), extracted core, CI run. One code still moves at tt, because its
level sits near a code edge.

The RSD redundancy is shown by `make technique` on the extracted core at tt: with vqp and vqn both moved
by -50 mV the sixteen codes are those of the nominal thresholds (convert.error_lsb 0.4775 LSB), and with
+50 mV one code moves by one (0.495 LSB). On the schematic core, +200 mV, past the 87.5 mV of redundancy,
gave 25.65 LSB.

## Model

model/semper_model.sv is the analog path in real numbers around rtl/controller.sv itself: sampling at
tick 6, the flip-around doubling with C2/C1, finite OTA gain and the settling left at tick 6, the
residue offset, the reference levels with their ladder errors, and both comparators with their decision
errors, including the last decision against vmid. The model bench (benches/model.py) first simulates at
the run's corner and mode the OTA in the amplify state (gain and feedback factor, schematic), one doubler
run of the extracted core (both pairs' slopes, their intercepts as each pair's residue offset, and the
share of the largest step left at tick 6) and the two comparators (nominal decision errors, to 3.2 mV). C2/C1 is
what the measured slope leaves once the loop gain and the settling are taken out. It then runs the model
in Icarus:

- DNL and INL from every code edge, bracketed by a ramp of 1/4 LSB and narrowed to 1/256 LSB, with the
  thresholds moved by their 3-sigma spread and 5 mV of ladder error and both residue offsets by the
  3-sigma spread of the offset run, in all eight combinations of signs. INL is taken against the end points.
- The same with the comparators at the rows' bound of 60 mV, printed and gating nothing: 0.165 LSB of
  DNL and 0.184 LSB of INL at worst (ss_cold, slow), so any comparator that meets its row is safe.
- ENOB from a coherent 4096-point sine (1031 cycles, 0.98 of full scale).
- In fast mode, the sixteen levels on the transistors (the extracted converter, one process) against the
  model with the measured offset and nominal thresholds.

The searches clock the controller in fast mode with the mode's own parameters, because the model's
analog path has no time in it; the bench converts the sixteen levels in both sequences and stops if the
codes differ. One bench run took 5.60 CPU-minutes at ss_cold in fast mode (the limit is 8) and about
2 in slow mode (CI run). tests/test_model.py checks the model against a written-out conversion, the
last-digit case (high comparator 75 mV high: vmid + 2.5 mV gives 0 and vmid + 2.8 mV gives 1, exactly
floor(x/LSB)) and a 5.47 mV residue offset on both pairs, which moves all sixteen codes by exactly two.

## Controller

The controller now releases reset through a two-flop synchronizer, so the prescaler and both counters
always leave reset on the same clock edge.

| Bench | What it checks | Result, CI run |
|---|---|---|
| tb/controller_tb.sv | every digit pattern in every period (including a high-but-not-low pair), over-range at both ends, mode changes and resets in the middle of a conversion, and 10,000 seeded random conversions in both modes against its own arithmetic | 0 failures in 10,288 codes, 15 s of CPU |
| tb/reset_tb.sv | every output bit of the controller while reset is held and for three conversions after release, at eleven release offsets down to 1 ps from the edge, both modes | 0 unknown bits |
| flow/run.py | the stock OpenROAD flow on sky130hd at 32 MHz with a 5 % derate, then OpenSTA at each Liberty corner alone | 0 violations, setup slack 7.259 ns (ss, -40 C), hold slack 0.162 ns (ff, -40 C), 3,211 um2 of cells, 135 s |

The worst setup path is the output port fast; the longest register path (period to sum) has 19.8 ns of
slack. The parasitics come from the flow's one nominal extraction at every corner.

## Faults

| Fault | Patch | Caught by | Figures |
|---|---|---|---|
| the bias bank's vbp diode drawn 4 um wide instead of 40 um | tests/faults/bias_diode_narrow.patch | ota_gain | ota_gain 42.3 dB at ff_hot, fast mode (69.9 dB clean at worst). The model at ff_hot, fast mode (make fault-model, run on the sources of 8f923da, whose model took one residue offset for both pairs): INL 5.0 LSB, a missing code, ENOB 5.68 bits, where the clean CI run gives 0.037 LSB and 7.972 bits |
| the tgate's pMOS gate on en_mid, one driver stage early | tests/faults/tgate_pmos_gate_early_stage.patch | tgate_ron_cold | 4,264 kOhm at ss_cold, 1.605 V |
| d = +1 taken from cmp_hi alone, so a crossed pair reads +1 | tests/faults/crossed_pair_as_plus.patch | controller_bench | 38 failures |
| C1A_2 strapped to c2a in the layout (signoff/core.toml) | tests/faults/c1a_unit_on_c2a.patch | lvs | LVS mismatch |

Every fault passes its check in the CI run (faults 3 of 3 and 1 of 1).

## Drawn core

layout/core.tcl places the capacitor array in the middle, in the schematic's common-centroid order (row
one C1A_1 C2A_1 C1B_1 C2B_1, row two C2B_2 C1B_2 C2A_2 C1A_2) inside grounded strips and dummies at the
unit pitch, so that every active unit has the same neighbours. The OTA's input pair lies below the array
in common centroid (ABBABAAB) on its own n-well tied to the tail, with the summing strap over a grounded
shield right above it. The large OTA devices are drawn as few 25 and 30 um fingers, because the
extraction keeps one device per finger. The sixteen transmission gates are two rows sharing one vdd rail.

| Figure | Value | Budget | Run |
|---|---|---|---|
| area (CELL.area_um2 of the LVS check) | 14,876 um2 (96.9 x 153.6 um) | 15,000 um2 | CI run, core_area row |
| DRC, KLayout deck and Magic full rules | no violation | none | CI run |
| LVS | 222 devices and 33 ports match | match | CI run |
| coupling onto sum, ta and tb from vout, sig and the other pair's bottom plates | 0.436 fF (sum to vout 0.020 fF) | 0.5 fF | CI run, coupling_quiet_nodes row |
| own-plate fringe, ta to c1a against ta to c2a (and tb) | 45.57 against 45.73 fF, 0.158 fF apart | 0.2 fF | CI run, strap_balance row |
| strap resistance, by hand from the drawn widths | ta 3.2 ohm, tb 3.0 ohm, sum 7.2 ohm | 20 ohm | layout/core.tcl as drawn |
| extracted wiring capacitance | 2,296 fF |  | CI run, pex |
| layout fault (C1A_2 strapped to c2a) | caught by LVS | caught | CI run, faults |

## Threshold budget

`make offset-run` runs the doubler bench in fast mode at tt over 30 fixed-seed mismatch samples on the
extracted core. The residue offset (the intercept of pair A's fit) is 1.79 mV mean and 5.72 mV sigma,
-15.37 to 18.95 mV at 3 sigma, which is over the threshold budget's 15 mV share. Each comparator's threshold adds its
decision error at 3 sigma with kickback (18.78 mV high, 15.36 mV low, comparator rows, 30 samples,
schematic, CI run), the residue offset at 3 sigma and 5 mV of ladder error, all with the same sign:

| Term | Comparator high | Comparator low |
|---|---|---|
| decision error with mismatch and kickback | 18.78 mV | 15.36 mV |
| residue offset | 18.95 mV | 18.95 mV |
| reference ladder error | 5.00 mV | 5.00 mV |
| total | 42.73 mV | 39.31 mV |
| redundancy, Vref/4 | 87.5 mV | 87.5 mV |

So the thresholds keep 44.8 mV of the redundancy at worst. doc/corners.md has the samples and commands.

## Corners outside CI

`make crossings` runs each block's shortest bench at four crossings of the specification's ranges (ss,
-40 C, 1.62 V; ff, 125 C, 1.62 V; ss devices with low passives; ff devices with high passives at 1.98 V),
and the converter at ss_cold with vin at 0.36 and 1.04 V. Every row is met (block benches on the
schematic, core benches on the extracted core), and the codes at the ends of the range are -125 and 124,
exactly floor(x/LSB). `make sig-kick` looks at the comparators'
reset kick on sig in tick 0 on the extracted converter: sig reaches 1.31 V at ff_hot, and vout moves by
at most 13.4 uV in the quarter tick before the sampling instant, so the kick is gone by tick 6.
doc/corners.md holds every figure and command.

## CPU

Each converter run is its own ngspice process on one thread, because one process runs one d_cosim Icarus
controller. Figures are from the CI run, taken as the time from each run's start to its log's last write,
every run on one thread, 8 cores in all.

| Bench | Runs | CPU | Longest run |
|---|---|---|---|
| doubler, signoff/core.toml | 64 | 44.4 min | 51 s |
| doubler, signoff/semper_cycle.toml | 64 | 43.7 min | 46 s |
| comparator (30 samples at tt) | 30 | 33.9 min | 71 s |
| convert (four corners and four mismatch samples at tt) | 8 | 32.3 min | 258 s |
| model (block runs, the model, and the extracted converter in fast mode) | 8 | 29.6 min | 345 s |
| ripple_10mhz (a clean and a rippled process a corner) | 4 | 20.6 min | 321 s |
| ripple | 4 | 20.3 min | 312 s |
| core_settle | 9 | 11.3 min | 82 s |
| reset_loop | 8 | 6.6 min | 73 s |
| power | 2 | 3.8 min | 190 s |
| flow | 1 | 2.3 min | 135 s |
| ota | 8 | 1.0 min | 13 s |
| controller, noise, ota_headroom, ota_swing, tgate_ron, comparator_resolve, coupling | 19 | 1.0 min | 29 s |
| DRC, LVS, extraction and the four faults |  | under 1 min |  |

The CI run (commit a740735) took 34.6 minutes of wall time and 252.5 CPU-minutes (`/usr/bin/time` over
`bash .ci/run`) on 8 cores, under the 300 CPU-minutes allowed, and ended in SIGNOFF PASS for both
configurations. The comparator's search was cut from nine halvings to eight (a bracket of 0.8 mV against
the rows' 60 mV) to make room for the model bench.

## Open items

signoff/pending lists what is not met, and CI prints it. Every row of both configurations is met. The
residue offset of the 30-sample run exceeds the threshold budget's 15 mV share (18.95 mV at 3 sigma), though the
threshold sum holds and the model's DNL and INL runs carry the whole 3-sigma offset. doc/datasheet.md
collects the figures.

## Use

The project needs the sign-off command `signoff` (version 1.6c), ngspice 45, xschem, Magic, Netgen,
KLayout, Icarus Verilog 13, OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`, by default
/opt/orfs/flow), Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the leaf netlists, the controller and the drawn core, and converts the sixteen levels at tt on the extracted core, printing the codes |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests and `signoff run` on each configuration in signoff/, and prints signoff/pending |

Other targets: `make layout` (the drawn core, in build/layout), `make png` (its picture), `make technique`
(the converter with vqp and vqn displaced by +50 mV and by -50 mV), `make unit` (tests of the measurement
code), `make controller` (the controller's two benches), and the runs outside CI, `make offset-run`,
`make crossings`, `make sig-kick` and `make fault-model` (the bias bank fault with the model bench at
ff_hot). `make plots` draws the datasheet's curves from the run folders of the last `make signoff`, with
matplotlib installed from the registry into build/.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cap_array, tgate, nswitch, tswitch, comparator, bias_bank |
| spice/ | core.spice and semper_cycle.spice, the levels above the leaves |
| layout/ | core.tcl for Magic, with a picture of the drawn core |
| rtl/ | controller.sv |
| model/ | semper_model.sv, the real-number model, and its testbench |
| tb/ | the controller's self-checking testbench and reset test |
| flow/ | OpenROAD flow configuration, SDC and the flow script |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | semper_cycle.toml, core.toml, the specification's limits, the open items |
| runs/ | configurations of the runs outside CI |
| tests/ | unit tests of the measurement code and the model, with their cases, and the planted faults |
| doc/ | datasheet and its plots (with doc/plots.py), design review findings, corner runs, design failure notes |
