# Corners

CI signs the converter off at four corners, tt, ss_cold, ss_hot and ff_hot, which
signoff/semper_cycle.limits.toml sets. The runs outside CI close those corners:

- a 30-sample run of the residue offset at tt, which feeds the threshold budget, and the OTA's offset split
  by source,
- each block's shortest bench at the crossings of the specification's ranges, with the converter at the ends
  of its input range,
- the sixteen levels in slow mode on the whole converter at ss_hot and ff_hot.

Each set has a make target and a configuration of its own under runs/. CI runs `make test`, which reads
only the configurations in signoff/, so none of them runs in CI. A target ends in SIGNOFF FAIL, and make
stops with an error, while any of its rows misses.

| Target | Configuration | Output folder | Last run | Time |
|---|---|---|---|---|
| `make offset-run` | runs/offset.toml | build/runs/offset | commit 521c22f | 27.3 CPU-minutes, 4.9 minutes on 6 cores |
| `make offset-sources` | runs/offset.toml | build/runs/offset_sources | commit e960cc1 | a few seconds |
| `make convert-slow` | runs/slow.toml | build/runs/slow_ss_hot, slow_ff_hot | commit 87ade81 | 38.8 CPU-minutes, 19.9 minutes on 2 cores |
| `make crossings` | runs/crossings.toml | build/runs/crossings | commit 85029be | about 8 minutes on 7 cores |

The block benches run on the transistor schematic (xschem leaf netlists, junction areas on every MOS,
the estimated wire loads that each bench carries). The benches of the core (the doubler of the offset run,
core_settle and convert_ends) run on the extracted core drawn by layout/core.tcl, with the schematic
comparators and bias bank around it. In every run the switches on sum, ta and tb are nMOS-only in an
isolated p-well on vmid, and rst is a T-switch.

## Threshold budget

The residue offset is the intercept of pair A's doubling fit (doubler.offset_mv, printed by
benches/doubler_fit.py). It holds twice the OTA's offset and the switches' charge injection, and it moves
both comparator thresholds alike. `make offset-run` runs the doubler bench in fast mode at tt over 30
fixed-seed mismatch samples (seeds 1 to 30) and holds mean +- 3 sigma to the plan's 15 mV share. The last
run (commit 521c22f, 27.3 CPU-minutes, 4.9 minutes on 6 cores) had the drawn core, bias bank and
comparators around the doubler.

| Residue offset, 30 samples, tt, fast mode, drawn cells | Value |
|---|---|
| mean | 2.67 mV |
| sigma | 5.57 mV |
| mean - 3 sigma | -14.06 mV |
| mean + 3 sigma | 19.39 mV |
| least and greatest sample | -6.75 mV, 15.02 mV |

The row misses its 15 mV share by 4.39 mV. signoff notes that the operating point of the doubler bench
converged only through ngspice's transient fallback. The deck leaves its first frame, at vmid, out of the
fit for that reason. The same samples give a doubling gain error of 0.064 % at worst. The run before the
bias bank and comparators were drawn (commit 9e82196) gave 1.79 mV mean and 5.72 mV sigma, and one on the
schematic core (commit 752be7c) 2.40 mV and 6.12 mV.

`make offset-sources` splits the OTA's input-referred offset by device from the kit's Pelgrom coefficients
and each device's gm at tt in unity feedback (schematic):

| Source | gm/Id | Input-referred sigma |
|---|---|---|
| input pair, eight fingers of W 15 L 1.5, pfet_01v8_lvt | 13.6 /V | 1.62 mV |
| nMOS mirror, two devices of W 6 L 1.5, nfet_01v8_lvt | 12.4 /V | 2.35 mV |
| both | | 2.86 mV |

Twice 2.86 mV is 5.7 mV, the residue offset's sigma, so the mirror carries two thirds of its variance.
doc/failures.md has the attempt to enlarge it.

The threshold error of each comparator adds the three terms at 3 sigma with the same sign:

| Term | Comparator high | Comparator low | Run |
|---|---|---|---|
| decision error with mismatch and kickback, worst end of mean +- 3 sigma | 31.94 mV | 10.38 mV | comparator rows, 30 samples at tt, drawn comparator, CI run of commit a3a8564 |
| residue offset, worst end of mean +- 3 sigma | 19.39 mV | 19.39 mV | `make offset-run` |
| reference ladder error | 5.00 mV | 5.00 mV | plan allowance, not simulated |
| total | 56.33 mV | 34.77 mV | |
| redundancy, Vref/4 | 87.5 mV | 87.5 mV | |

The thresholds keep 31.2 mV of the redundancy at worst. Both the residue offset and the high comparator
take more than their shares (15 and 30 mV), and the sum still holds. The comparator figures are
extracted: comparator_high -14.19 to 31.94 mV and comparator_low -10.38 to 9.69 mV.

## Slow mode on the whole converter

`make convert-slow` converts the sixteen levels in slow mode at ss_hot and ff_hot (runs/slow.toml, one
process a corner, 272.6 us of simulated time). The input steps lie a quarter clock after a clock edge,
because a step on the edge stopped the run at 153.1 us with "timestep too small". The last run (commit
87ade81) had the extracted core with the schematic comparators and bias bank.

| Corner | convert.error_lsb | Common offset | Codes | Time |
|---|---|---|---|---|
| ss_hot | 0.4775 LSB | -0.563 LSB | -116 -100 -85 -70 -54 -39 -24 -8 7 22 38 53 69 84 99 115 | 19.4 minutes of one core |
| ff_hot | 0.4950 LSB | -0.375 LSB | -116 -100 -85 -69 -54 -39 -23 -8 7 23 38 53 69 84 99 115 | 19.4 minutes of one core |

## Crossings

The crossings put the process against the supply, the temperature and the passives where the
specification's ranges allow. runs/crossings.toml holds them as its own corners:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_rc_low | ss | 1.62 V | 125 C | low |
| ff_hot_rc_high | ff | 1.98 V | 125 C | high |

ss_cold is the sign-off corner itself, run here at 1.62 V rather than the ripple's low point of 1.605 V.
The passives of the design are the MIM capacitors (the doubler array and the Miller capacitor), since the
nulling resistor is a triode device. Each block runs its shortest bench at every crossing, and the bias
bank is judged through the OTA benches that it feeds. The converter runs once at ss_cold with vin at
0.36 V for two conversions and at 1.04 V for two more (benches/convert_ends.sp). Its figure is the
sixteen-level test's error on those two levels: the largest distance of code - x/LSB from its mean.

`make crossings` was run again on commit 85029be with the drawn core, comparators and bias bank
(signoff run with -j 7, about 8 minutes of wall time), and ended in SIGNOFF PASS. Its worst figures were
87.6 mV of headroom (ss_cold), 69.97 dB of gain (ss_cold, slow), 67.3 deg of phase margin (ss_hot_rc_low),
a feedback factor of 0.453 (ff_hot_low), 9.44 ns to resolve 1 mV on the drawn comparator (ss_cold),
0.0104 % of step error (ff_hot_rc_high), a summing node within 0.515 to 1.112 V, switch resistances of
0.713, 0.624 and 1.395 kOhm, and 0.157 LSB at the ends of the range (ss_cold). The table below holds the
figures of the run of commit 9e82196, with the schematic comparators and bias bank.

Where a bench runs in both modes, its cell gives fast mode / slow mode. A single row can be run again with
`signoff sim runs/crossings.toml BENCH --corner CORNER --out DIR`.

| Corner | Bench | Figure | Limit | Result | Command |
|---|---|---|---|---|---|
| ss_cold | ota_headroom | least vds - vdsat: 89.2 / 103.8 mV | at least 50 mV | met | `make crossings` |
| ff_hot_low | ota_headroom | least vds - vdsat: 165.9 / 119.2 mV | at least 50 mV | met | `make crossings` |
| ss_hot_rc_low | ota_headroom | least vds - vdsat: 157.7 / 111.9 mV | at least 50 mV | met | `make crossings` |
| ff_hot_rc_high | ota_headroom | least vds - vdsat: 178.4 / 130.5 mV | at least 50 mV | met | `make crossings` |
| ss_cold | ota | DC gain: 75.3 / 69.9 dB | at least 66 dB | met | `make crossings` |
| ff_hot_low | ota | DC gain: 74.4 / 72.2 dB | at least 66 dB | met | `make crossings` |
| ss_hot_rc_low | ota | DC gain: 75.7 / 72.4 dB | at least 66 dB | met | `make crossings` |
| ff_hot_rc_high | ota | DC gain: 74.5 / 72.4 dB | at least 66 dB | met | `make crossings` |
| ss_cold | ota | phase margin: 70.5 / 72.5 deg | at least 60 deg | met | `make crossings` |
| ff_hot_low | ota | phase margin: 69.5 / 70.9 deg | at least 60 deg | met | `make crossings` |
| ss_hot_rc_low | ota | phase margin: 67.3 / 69.5 deg | at least 60 deg | met | `make crossings` |
| ff_hot_rc_high | ota | phase margin: 73.9 / 73.8 deg | at least 60 deg | met | `make crossings` |
| ss_cold | ota | feedback factor: 0.473 / 0.468 | at least 0.37 | met | `make crossings` |
| ff_hot_low | ota | feedback factor: 0.453 / 0.456 | at least 0.37 | met | `make crossings` |
| ss_hot_rc_low | ota | feedback factor: 0.455 / 0.456 | at least 0.37 | met | `make crossings` |
| ff_hot_rc_high | ota | feedback factor: 0.465 / 0.465 | at least 0.37 | met | `make crossings` |
| ss_cold | reset_loop | phase margin: 80.5 / 80.6 deg | at least 45 deg | met | `make crossings` |
| ff_hot_low | reset_loop | phase margin: 83.2 / 87.2 deg | at least 45 deg | met | `make crossings` |
| ss_hot_rc_low | reset_loop | phase margin: 78.6 / 82.6 deg | at least 45 deg | met | `make crossings` |
| ff_hot_rc_high | reset_loop | phase margin: 94.4 / 91.8 deg | at least 45 deg | met | `make crossings` |
| ss_cold | reset_loop | step error at tick 6: 0.00026 / 0.00003 % | at most 0.01 % | met | `make crossings` |
| ff_hot_low | reset_loop | step error at tick 6: 0.00054 / 0.00006 % | at most 0.01 % | met | `make crossings` |
| ss_hot_rc_low | reset_loop | step error at tick 6: 0.00049 / 0.00003 % | at most 0.01 % | met | `make crossings` |
| ff_hot_rc_high | reset_loop | step error at tick 6: 0.00040 / 0 % | at most 0.01 % | met | `make crossings` |
| ss_cold | reset_loop | overshoot: 0.0018 / 0.0009 % | at most 1 % | met | `make crossings` |
| ff_hot_low | reset_loop | overshoot: 0.0018 / 0.0014 % | at most 1 % | met | `make crossings` |
| ss_hot_rc_low | reset_loop | overshoot: 0.0018 / 0.0018 % | at most 1 % | met | `make crossings` |
| ff_hot_rc_high | reset_loop | overshoot: 0.0010 / 0.0007 % | at most 1 % | met | `make crossings` |
| ss_cold | tgate_ron | tgate, 0.35 to 1.05 V: 0.713 kOhm | at most 1 kOhm | met | `make crossings` |
| ff_hot_low | tgate_ron | tgate, 0.35 to 1.05 V: 0.219 kOhm | at most 1 kOhm | met | `make crossings` |
| ss_hot_rc_low | tgate_ron | tgate, 0.35 to 1.05 V: 0.339 kOhm | at most 1 kOhm | met | `make crossings` |
| ff_hot_rc_high | tgate_ron | tgate, 0.35 to 1.05 V: 0.119 kOhm | at most 1 kOhm | met | `make crossings` |
| ss_cold | tgate_ron | nswitch near vmid: 0.486 kOhm | at most 1 kOhm | met | `make crossings` |
| ff_hot_low | tgate_ron | nswitch near vmid: 0.441 kOhm | at most 1 kOhm | met | `make crossings` |
| ss_hot_rc_low | tgate_ron | nswitch near vmid: 0.624 kOhm | at most 1 kOhm | met | `make crossings` |
| ff_hot_rc_high | tgate_ron | nswitch near vmid: 0.240 kOhm | at most 1 kOhm | met | `make crossings` |
| ss_cold | tgate_ron | tswitch near vmid: 1.104 kOhm | at most 2 kOhm | met | `make crossings` |
| ff_hot_low | tgate_ron | tswitch near vmid: 0.914 kOhm | at most 2 kOhm | met | `make crossings` |
| ss_hot_rc_low | tgate_ron | tswitch near vmid: 1.395 kOhm | at most 2 kOhm | met | `make crossings` |
| ff_hot_rc_high | tgate_ron | tswitch near vmid: 0.488 kOhm | at most 2 kOhm | met | `make crossings` |
| ss_cold | comparator_resolve | time to resolve 1 mV: 7.68 ns | at most 10 ns | met | `make crossings` |
| ff_hot_low | comparator_resolve | time to resolve 1 mV: 3.62 ns | at most 10 ns | met | `make crossings` |
| ss_hot_rc_low | comparator_resolve | time to resolve 1 mV: 5.74 ns | at most 10 ns | met | `make crossings` |
| ff_hot_rc_high | comparator_resolve | time to resolve 1 mV: 3.60 ns | at most 10 ns | met | `make crossings` |
| ss_cold | core_settle | step error: 0.00134 / 0.00634 % | at most 0.02 % | met | `make crossings` |
| ff_hot_low | core_settle | step error: 0.00704 / 0.00448 % | at most 0.02 % | met | `make crossings` |
| ss_hot_rc_low | core_settle | step error: 0.00251 / 0.00541 % | at most 0.02 % | met | `make crossings` |
| ff_hot_rc_high | core_settle | step error: 0.00912 / 0.00422 % | at most 0.02 % | met | `make crossings` |
| ss_cold | core_settle | summing node range: 0.513 to 0.925 V | 0.17 to 1.52 V | met | `make crossings` |
| ff_hot_low | core_settle | summing node range: 0.539 to 1.041 V | 0.17 to 1.52 V | met | `make crossings` |
| ss_hot_rc_low | core_settle | summing node range: 0.541 to 0.987 V | 0.17 to 1.52 V | met | `make crossings` |
| ff_hot_rc_high | core_settle | summing node range: 0.531 to 1.116 V | 0.17 to 1.52 V | met | `make crossings` |
| ss_cold | convert_ends | codes -125, -125, 124, 124; error 0.157 LSB | at most 1 LSB | met | `make crossings` |

No block stops working at a crossing. The codes at the ends of the range are exactly floor(x/LSB), -125
and 124, and both conversions of each level agree. The least OTA phase margin, 67.3 degrees in fast mode at
ss_hot_rc_low, is under the plan's 70 degrees for the amplify state, which no row holds. The reset loop's
step error in slow mode at ff_hot_rc_high prints as 0 because its output at tick 6 and at the end agree to
every digit that ngspice prints (0.6996796 V).

The ota bench also prints the slew rate from the upper rail in fast mode, which no row holds. The plan
allows 40 ns to slew from the rail to 0.35 V, which from the 1.98 V rail at ff_hot needs 40 V/us.

| Corner | Slew rate | From the rail to 0.35 V |
|---|---|---|
| ss_cold, 1.62 V | 20.1 V/us | 63 ns |
| ff_hot_low, 1.62 V | 37.1 V/us | 34 ns |
| ss_hot_rc_low, 1.62 V | 37.9 V/us | 33 ns |
| ff_hot_rc_high, 1.98 V | 32.6 V/us | 50 ns |
| ff_hot, 1.98 V | 41.3 V/us | 39 ns |

The ff_hot line comes from `signoff sim signoff/semper_cycle.toml ota --corner ff_hot -j 2` on commit
253abef. ff_hot_rc_high differs from ff_hot only in its capacitors, and the high ones cost a fifth of the
slew rate. The slew takes longer than 40 ns at ss_cold and ff_hot_rc_high, yet the step error of
core_settle meets its row at both in both modes.

### Summing-node leakage

The first crossings run, with the summing-node switches' bodies on vss (commit 41cae82), missed
core_step_settling in fast mode at every hot crossing: 0.0273 % at ff_hot_low, 0.0270 % at ss_hot_rc_low
and 0.0217 % at ff_hot_rc_high, against 0.00007 % at ss_cold. The held output rose by about 11 uV a tick.
An operating point of the core at ff_hot_low, tick 18, put about 0.3 nA from sum and ta into the substrate
through the reverse-biased n+ junctions of the nMOS switches: 91 pA from each nswitch's source strips,
28 pA from each drain strip and 67 pA from the T-switch's inner device. The same deck with zero junction
areas on those devices gave 0.0027 %. The isolated p-well on vmid takes the bias off those junctions, and
the runs above meet the row at every crossing (doc/failures.md has the fix).

## Mismatch in the whole converter

The row convert_mismatch in signoff/semper_cycle.toml runs the sixteen-level test at tt over four
fixed-seed mismatch samples in CI, on the extracted core. The CI run of commit 8cfb3ab gave:

| Run | convert.error_lsb | Common offset |
|---|---|---|
| nominal | 0.4775 LSB | -0.438 LSB |
| sample 1 | 0.4775 LSB | -2.563 LSB |
| sample 2 | 0.4950 LSB | -1.625 LSB |
| sample 3 | 0.4925 LSB | 2.813 LSB |
| sample 4 | 0.4925 LSB | -4.813 LSB |

Mismatch moves the common offset by up to 4.8 LSB (13 mV, inside the residue offset's 3-sigma spread) and
the error after it by less than 0.02 LSB.
