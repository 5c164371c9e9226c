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

The core (OTA, capacitor array and switches) is drawn in Magic by layout/core.tcl and every converter
bench simulates its extracted netlist. The comparators and the bias bank stay schematic. The switches on
the summing node and the top plates (a_top, a_sum, b_top, b_sum) are nMOS-only and sit in an isolated
p-well on vmid, so their junctions neither leak at 125 C nor add body effect. The reset switch rst is a
T-switch whose middle node is held at vmid while it is open.

![The drawn core](layout/core.png)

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
| comparator_high, 30 samples, mean +- 3 sigma | +-60 mV | -8.2 to 18.8 mV | tt | schematic | CI run |
| comparator_low, 30 samples, mean +- 3 sigma | +-60 mV | -11.3 to 15.4 mV | tt | schematic | CI run |
| power_fast | 900 uW | 289.5 uW | tt | extracted core | CI run |
| power_slow | 150 uW | 47.1 uW | tt | extracted core | CI run |
| model_dnl, model_inl, model_agreement, model_enob |  | not built |  |  |  |
| controller_bench, controller_reset |  | not built |  |  |  |
| flow_violations, flow_setup_slack, flow_hold_slack |  | not built |  |  |  |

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

The ripple rows count whole codes. The ripple bench also prints the largest disturbance of the stored
residue at the sampling instants, referred to the input: 0.31 LSB under 1 MHz ripple (ff_hot) and
0.21 LSB under 10 MHz ripple (ff_hot), extracted core, CI run. One code still moves at tt, because its
level sits near a code edge.

The RSD redundancy is shown by `make technique` on the extracted core at tt: with vqp and vqn both moved
by -50 mV the sixteen codes are those of the nominal thresholds (convert.error_lsb 0.4775 LSB), and with
+50 mV one code moves by one (0.495 LSB). On the schematic core, +200 mV, past the 87.5 mV of redundancy,
gave 25.65 LSB.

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
-15.37 to 18.95 mV at 3 sigma, which is over the plan's 15 mV share. Each comparator's threshold adds its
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
controller. Figures are from the CI run, taken as the wall time of each single-thread run on 8 cores.

| Bench | Runs | CPU | Longest run |
|---|---|---|---|
| convert (four corners and four mismatch samples at tt) | 8 | 32.5 min | 253 s |
| ripple (a clean and a rippled process a corner) | 8 | 21.2 min | 165 s |
| ripple_10mhz | 8 | 22.5 min | 196 s |
| power | 2 | 4.0 min | 193 s |
| doubler, signoff/semper_cycle.toml | 64 | 46.9 min | 53 s |
| doubler, signoff/core.toml | 64 | 46.1 min | 50 s |
| comparator | 30 | 41.0 min | 86 s |
| core_settle | 9 | 11.7 min | 83 s |
| reset_loop | 8 | 7.5 min | 79 s |
| ota | 8 | 1.0 min | 14 s |
| ota_headroom, ota_swing, tgate_ron, comparator_resolve, coupling | 12 | 0.6 min | 28 s |
| DRC, LVS, extraction and the layout fault |  | under 1 min |  |

One extracted converter run (36 us of fast mode) took 5 min 22 s at ss_cold (`signoff sim ... convert
--samples 0`), under the 6 minutes allowed, and one extracted doubler run 50 s there. The CI run (commit 8cfb3ab) took 31.5 minutes of wall time and 235 CPU-minutes on 8 cores, under the
300 CPU-minutes allowed, and ended in SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/semper_cycle.toml. A second clean-clone run of commit a365e5c, which changed only documents and
the runs outside CI, gave the same figures in 33.5 minutes and 249 CPU-minutes.

## Open items

signoff/pending lists what is not met or not built, and CI prints it. The real-number model, the
controller's self-checking and reset benches, the controller's OpenROAD flow, the two circuit faults and
the logic fault, the noise estimate and the datasheet are not built yet, so their rows stand open. The
residue offset of the 30-sample run exceeds its 15 mV share, though the threshold sum holds.

## Use

The project needs the sign-off command `signoff` (version 1.6c), ngspice 45, xschem, Magic, Netgen,
KLayout, Icarus Verilog 13 and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the leaf netlists, the controller and the drawn core, and converts the sixteen levels at tt on the extracted core, printing the codes |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests and `signoff run` on each configuration in signoff/, and prints signoff/pending |

Other targets: `make layout` (the drawn core, in build/layout), `make png` (its picture), `make technique`
(the converter with vqp and vqn displaced by +50 mV and by -50 mV), `make unit` (tests of the measurement
code), and the runs outside CI, `make offset-run`, `make crossings` and `make sig-kick`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cap_array, tgate, nswitch, tswitch, comparator, bias_bank |
| spice/ | core.spice and semper_cycle.spice, the levels above the leaves |
| layout/ | core.tcl for Magic, with a picture of the drawn core |
| rtl/ | controller.sv |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | semper_cycle.toml, core.toml, the specification's limits, the open items |
| runs/ | configurations of the runs outside CI |
| tests/ | unit tests of the measurement code, with their cases, and the layout fault |
| doc/ | design review findings, corner runs, design failure notes |
