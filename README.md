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
 vin --[mux]--[in switches]--+  doubler core  +--- vout ---[mux]--+-> comparator high --+
 vmid --^                    |  pairs A and B |              ^    +-> comparator low  --+
                             |  OTA, 21 sw.   |   vin -------+                          |
                             +-------+--------+                                        v
 ibias --> bias bank --vbias---------+                phases, strobe   controller (SystemVerilog)
              ^ fast, bias_en                       <-------------   clk, rst_n, en, mode, cal in
              +--------------------------------------------------   code[7:0], valid out
```

Every analog block is drawn in Magic: the core (OTA, capacitor array and switches) by layout/core.tcl,
the comparator by layout/comparator.tcl (one cell for both instances) and the bias bank by
layout/bias_bank.tcl, all from the drawing procedures of layout/basics.tcl. Every converter bench
simulates their extracted netlists. The switches on the summing node and the top plates (a_top, a_sum,
b_top, b_sum) are nMOS-only and sit in an isolated p-well on vmid, so their junctions neither leak at
125 C nor add body effect. The reset switch rst is a T-switch whose middle node is held at vmid while it
is open.

A power-down pin (en) parks the core on vmid, turns the bias bank off and stops the controller's clocks,
and a calibration pin (cal) makes one conversion sample vmid through a transmission-gate mux in front of
the core, so that the controller can subtract the converter's own offset from every later code.

| Pin | Direction | Function |
|---|---|---|
| vin | analog in | input, 0.35 to 1.05 V, sampled at tick 6 of period 0 |
| vmid, vrefp, vrefn | analog in | 0.70, 1.05 and 0.35 V references |
| vqp, vqn | analog in | comparator thresholds vmid + Vref/4 and vmid - Vref/4 |
| ibias | analog in | 10 uA into the bias bank, stopped by the chip while en is low |
| clk | digital in | 32 MHz |
| rst_n | digital in | reset, active low, released on the clock; the only clear of the offset register |
| en | digital in | 1 runs, 0 powers down; taken through the reset synchronizer |
| mode | digital in | 1 fast (500 kS/s), 0 slow (62.5 kS/s), taken at a conversion's start |
| cal | digital in | 1 at a conversion's start makes it a calibration of vmid, held pending until a conversion that would present a code |
| code[7:0] | digital out | two's complement, the raw code less the offset register, saturated |
| valid | digital out | high for one clock with each new code |

| Core | Comparator | Bias bank |
|---|---|---|
| ![The drawn core](layout/core.png) | ![The drawn comparator](layout/comparator.png) | ![The drawn bias bank](layout/bias_bank.png) |

## Results

"CI run" is the run of `bash .ci/run` on a clean clone of commit 8ff8fa5 with an empty HOME, which runs
`signoff run` on signoff/semper_cycle.toml (kind models: converter benches on the drawn cells, extracted,
block benches on the schematic) and on the three configurations of kind analog, one for each drawn cell
(signoff/core.toml, signoff/comparator.toml, signoff/bias_bank.toml: DRC, LVS, extraction and the cell's
own rows). The corners are tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and ff_hot (ff,
1.98 V, 125 C). The column "From" says whether the figure comes from the drawn cells, extracted (the core,
both comparators and the bias bank), from the schematic, or from the model. The input mux's two
transmission gates sit outside the drawn cells and are simulated from the schematic in every converter
bench.

"Run ef538cb" is the same command on a clean clone of commit ef538cb, after the park was extended to the
bottom plates. It gave the figures of the CI run on every row that it measured, except those named with
it below, and its ripple benches ran past signoff's 30-minute default time-out (see CPU), so the ripple
figures are those of the CI run.

"Run 59545c5" is the same command on a clean clone of commit 59545c5, after the simulator's options
changed (KLU, and device bypass in the benches that keep ngspice's default reltol; see CPU). It ended in
SIGNOFF PASS for every configuration in 100.9 minutes. Its figures are those of the CI run or run ef538cb
to the digits printed, except on the rows that name it, where they moved by the simulator's noise or,
for the ripple rows, were measured in full for the first time since the park changed.

| Row | Limit | Worst figure | Where | From | Run |
|---|---|---|---|---|---|
| convert_tt, sixteen levels in fast mode | 1 LSB | 0.4775 LSB | tt | extracted | CI run |
| convert, after one calibration | 1 LSB | 0.51 LSB | ff_hot (0.46 to 0.4775 elsewhere) | extracted | run 59545c5 |
| ripple, 30 mVpp at 1 MHz, offset register clear | 1 LSB | 1 LSB, met with no margin | every corner | extracted | run 59545c5 |
| ripple_10mhz (stretch), offset register clear | 1 LSB | 1 LSB | every corner | extracted | run 59545c5 |
| doubler_gain, 8 mismatch samples, both modes (signoff/core.toml) | 0.25 % | 0.111 % | ss_cold, slow mode, sample 2 | extracted core | run 59545c5 |
| ota_gain, both modes | 66 dB | 69.97 dB | ss_cold, slow mode | schematic OTA, extracted bias bank | CI run |
| ota_phase_margin, both modes | 60 deg | 69.03 deg | ff_hot, fast mode | schematic OTA, extracted bias bank | CI run |
| comparator_high, 30 samples, mean +- 3 sigma | +-60 mV | -12.6 to 28.7 mV | tt | extracted comparators | run 59545c5 |
| comparator_low, 30 samples, mean +- 3 sigma | +-60 mV | -11.1 to 15.2 mV | tt | extracted comparators | run 59545c5 |
| power_fast, transistors alone | 900 uW | 284.1 uW | tt | extracted | run 59545c5 |
| power_slow, transistors alone | 150 uW | 46.6 uW | tt | extracted | run 59545c5 |
| model_dnl, both modes | 0.5 LSB | 0.102 LSB | ss_cold, slow mode | model, parameters from the drawn cells | CI run |
| model_inl, both modes | 0.75 LSB | 0.089 LSB | ss_cold, slow mode | model, parameters from the drawn cells | run 59545c5 |
| model_agreement, fast mode | 1 LSB | 1 LSB on one code | ss_hot and ff_hot (0 at tt and ss_cold) | model against the extracted converter | run 59545c5 |
| model_enob (stretch), both modes | 7.5 bits | 7.969 bits | ff_hot, fast mode | model | CI run |
| controller_bench | 0 failures | 0 of 9,111 codes | | Icarus, controller in the model | CI run |
| controller_reset | 0 unknown | 0 | | Icarus, controller alone | CI run |
| flow_violations | 0 | 0 (routing DRC and antenna) | | OpenROAD, sky130hd | CI run |
| flow_setup_slack, 5 % derate | 0 ns | 6.929 ns | ss, 1.60 V, -40 C | OpenROAD, sky130hd | run ef538cb |
| flow_hold_slack, 5 % derate | 0 ns | 0.192 ns | ff, 1.95 V, -40 C | OpenROAD, sky130hd | run ef538cb |

The project's own rows, kept from the design reviews:

| Row | Limit | Worst figure | Where | From | Run |
|---|---|---|---|---|---|
| convert_mismatch, sixteen levels after one calibration, 4 mismatch samples | 1 LSB | 0.52 LSB | tt, sample 4 | extracted | run 59545c5 |
| core_step_settling, tick 6 against 8 ticks later, both modes | 0.02 % | 0.0164 % | ss_hot, fast mode | extracted | CI run |
| sum_low and sum_high, summing node, both modes | 0.17 to 1.52 V | 0.505 to 1.227 V | ss_hot and ff_hot, slow mode | extracted | run 59545c5 |
| feedback_factor, whole load on sum, both modes | 0.37 | 0.453 | ff_hot, fast mode | schematic | CI run |
| reset_loop_margin, unity feedback through rst, both modes | 45 deg | 80.5 deg | ss_cold, fast mode | schematic | CI run |
| reset_loop_settling, error at tick 6 after a 0.35 V step | 0.01 % | 0.0006 % | ss_hot, fast mode | schematic | CI run |
| reset_loop_overshoot | 1 % | 0.0018 % | ss_cold, fast mode | schematic | CI run |
| ota_headroom, least vds - vdsat | 50 mV | 73.2 mV | ss_cold, 1.605 V, fast mode | schematic OTA, extracted bias bank | CI run |
| ota_swing, least gain over 0.35 to 1.05 V | 66 dB | 69.46 dB | ff_hot, fast mode | schematic OTA, extracted bias bank | CI run |
| tgate_ron_cold, over 0.35 to 1.05 V | 1 kOhm | 0.782 kOhm | ss_cold, 1.605 V | schematic | CI run |
| nswitch_ron_cold, within 20 mV of vmid | 1 kOhm | 0.532 kOhm | ss_cold, 1.605 V | schematic | CI run |
| tswitch_ron_cold, within 20 mV of vmid | 2 kOhm | 1.241 kOhm | ss_cold, 1.605 V | schematic | CI run |
| tgate_ron_typical | 1 kOhm | 0.205 kOhm | tt | schematic | CI run |
| comparator_resolve, 1 mV at vqn, vqp and vmid | 10 ns | 9.51 ns | ss_cold, 1.605 V, at vqn | extracted comparator | run 59545c5 |
| comparator_budget_high, 30 samples, mean +- 3 sigma | +-30 mV | 28.7 mV | tt | extracted comparators | run 59545c5 |
| comparator_budget_low, 30 samples, mean +- 3 sigma | +-30 mV | 15.2 mV | tt | extracted comparators | run 59545c5 |
| controller_power_fast, report_power with the bench's activity | 120 uW | 84.8 uW | tt | OpenROAD, routed controller | run ef538cb |
| controller_power_slow, the same in slow mode | 40 uW | 33.8 uW | tt | OpenROAD, routed controller | run ef538cb |
| noise_input, estimate from .noise and kT/C, both modes | 0.3 LSB rms | 0.083 LSB rms (226 uV) | ff_hot, fast mode | schematic | CI run |
| core_area, coupling_quiet_nodes, strap_balance (signoff/core.toml) | see "Drawn cells" | met | | extracted core | CI run |
| comparator_resolve and comparator_area (signoff/comparator.toml) | 10 ns, 600 um2 | 9.49 ns, 288.9 um2 | ss_cold, 1.605 V | extracted comparator | CI run |
| bias_ratio, fast-to-slow current ratio against 8, 30 samples, mean +- 3 sigma (signoff/bias_bank.toml) | +-3 % | -2.08 to 2.14 % | tt | extracted bias bank | CI run |
| bias_bank_area (signoff/bias_bank.toml) | 1,200 um2 | 967.9 um2 | | extracted bias bank | CI run |
| bias bank powered down with 10 uA still driven: ibias node, vdd - vbp, vbn (signoff/bias_bank.toml) | 100, 10, 10 mV | 6.4 mV, 7.5 uV, 10.3 uV | ss_hot, ss_hot, ff_hot | extracted bias bank | CI run |
| bias bank's own supply current powered down (signoff/bias_bank.toml) | 100 nA | 24.7 nA | ff_hot | extracted bias bank | CI run |
| mux_ron_cold, input mux, vin side over 0.35 to 1.05 V, vmid side near vmid | 1 kOhm | 0.782 kOhm | ss_cold, 1.605 V | schematic | CI run |
| power_down_tt and power_down_ff_hot, analog supply current with en low, last 1 us of 3 us | 0.5 and 8 uA | 0.0068 uA and 2.53 uA | tt, ff_hot | extracted | run 59545c5 |
| wake_code, first valid code after en rises against the steady, calibrated code | 1 LSB | 0 LSB | tt, ss_cold, ff_hot | extracted | CI run |
| wake_calibration, the same with cal held high across en rising | 1 LSB | 0 LSB | tt, ss_cold, ff_hot | extracted | CI run |
| wake_sum_forward, time with the summing node over 0.3 V below vmid in the first conversion after en | 31.25 ns | 0 ns (at most 44 mV below) | ff_hot | extracted | run ef538cb |
| park_doubling, pair A's doubling gain error in the first slow-mode conversion after the park that follows reset, through the controller and the top level, d = 0, +-300 mV out | 0.25 % | 0.0669 % (0.0539 % at ff_hot) | ff, 1.62 V, 125 C | extracted | run ef538cb |
| calibrated_offset, mean of code - x/LSB after one calibration, 4 mismatch samples (ideal -0.5) | -1.5 to 0.5 LSB | -0.3125 to 0 LSB | tt | extracted | run 59545c5 |
| controller_down_tt and controller_down_ff, controller current with en low | 0.5 and 2 uA | 0.002 and 1.936 uA | tt and ff_100C_1v95 Liberty | OpenROAD, routed controller | run ef538cb |

The ripple rows count whole codes. The ripple bench also prints the largest disturbance of the stored
residue at the sampling instants, referred to the input: 0.43 LSB under 1 MHz ripple (ss_hot) and
0.36 LSB under 10 MHz ripple (ff_hot), drawn cells, extracted, run 59545c5. Up to the commit before the
converter deck was built in one place (benches/converter_deck.py), the ripple bench included the
schematic core after signoff's netlist, so its figures of earlier runs (0.31 and 0.21 LSB) came from the
schematic core. One code still moves at every corner, because its level sits near a code edge.

The RSD redundancy is shown by `make technique` on the extracted core at tt, in a run before the
comparators and bias bank were drawn: with vqp and vqn both moved by -50 mV the sixteen codes are those of the
nominal thresholds (convert.error_lsb 0.4775 LSB), and with +50 mV one code moves by one (0.495 LSB). On
the schematic core, +200 mV, past the 87.5 mV of redundancy, gave 25.65 LSB.

## Model

model/semper_model.sv is the analog path in real numbers around rtl/controller.sv itself, with en and cal
passed to the controller and its input taken from vmid when the controller selects the mux's vmid side:
sampling at tick 6, the flip-around doubling with C2/C1, finite OTA gain and the settling left at tick 6, the
residue offsets, the reference levels with their ladder errors, and both comparators with their decision
errors, including the last decision against vmid. The model bench (benches/model.py) first simulates at
the run's corner and mode the OTA in the amplify state (gain and feedback factor, schematic), one doubler
run of the extracted core (both pairs' slopes and intercepts, and the share of the largest step left at
tick 6), the two comparators (nominal decision errors, to 3.2 mV) and the noise estimate of the noise
row. C2/C1 is what the measured slope leaves once the loop gain and the settling are taken out.

Pair A's offset depends on what it sampled. The doubler bench feeds pair A from vin, as only period 1
does, while in periods 3, 5 and 7 pair A samples vout through the same switches as pair B. So the model
has an offset of its own for the first doubling. In fast mode the bench converts the sixteen levels on
the extracted converter first and reads every doubling's offset back from the stored residues at tick 6
(benches/model_figures.py, residue_offsets). At tt the first doubling has 1.31 mV, pair A's later
doublings -0.58 mV and pair B -0.59 mV, against intercepts of 1.37 and -0.54 mV (CI run). In slow mode,
which has no converter run in this bench, pair A's intercept stands for the first doubling and pair B's
for every later one. The bench then runs the model in Icarus:

- DNL and INL from every code edge, bracketed by a ramp of 1/4 LSB and narrowed to 1/256 LSB, with the
  thresholds moved by their 3-sigma spread and 5 mV of ladder error and the residue offsets by the
  3-sigma spread of the offset run, in all eight combinations of signs. INL is taken against the end points.
- The same with the comparators at the rows' bound of 60 mV, printed and gating nothing.
- ENOB from a coherent 4096-point sine (1031 cycles, 0.98 of full scale), without noise and with the
  noise row's input-referred estimate added to each sample as a seeded Gaussian.
- In fast mode, the sixteen levels against the transistor codes, with the number of codes that differ
  and the mean difference, also for the model with the intercepts alone.

| Figure, fast mode, CI run | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| codes that differ, offsets read from the converter | 1 (model +1) | 0 | 1 (model +1) | 0 |
| codes that differ, doubler intercepts alone | 4 (mean +0.25 LSB) | 1 | 3 | 3 |
| ENOB without and with noise | 7.976, 7.945 bits | 7.979, 7.950 | 7.977, 7.927 | 7.970, 7.912 |

Two constants of benches/model.py come from 30-sample runs at tt on the drawn cells (commit 521c22f),
named beside them: the comparators' 3-sigma spread about the mean (23.2 mV high, 10.0 mV low, the
comparator rows' run) and the residue offset's (16.7 mV, `make offset-run`). model_dnl and model_inl rest
on both. model_agreement and model_enob use the nominal figures of the bench's own block runs and rest on
neither.

The searches clock the controller in fast mode with the mode's own parameters, because the model's
analog path has no time in it; the bench converts the sixteen levels in both sequences and stops if the
codes differ. tests/test_model.py checks the model against a written-out conversion (also with an offset
of the first doubling alone), the last-digit case (high comparator 75 mV high: vmid + 2.5 mV gives 0 and
vmid + 2.8 mV gives 1, exactly floor(x/LSB)), a 5.47 mV residue offset on both pairs, which moves all
sixteen codes by exactly two, and 1 LSB rms of noise, which takes ENOB to 5.85 to 6.45 bits.

## Controller

The controller releases reset through a two-flop synchronizer whose data input is en, so the prescaler
and both counters leave reset, and power-down enters and leaves it, on one clock edge. clk reaches the
logic only through one kit cell (sky130_fd_sc_hd__o211a_1) that passes it while en is high or the
synchronizer still holds state, so once en is low and the core is parked no register is clocked. Six
latch gates (sky130_fd_sc_hd__dlclkp) on that free clock feed the registers by how often they move: the
running logic, the tick-only flops, the flops written at a period's end, those written at a conversion's
start, the offset register and the code register. Icarus simulates each latch gate as a latch open
while the clock is low, ANDed with the clock.

| Register or line | Behaviour |
|---|---|
| offset register | signed, written with the raw code at the end of a calibration conversion, cleared only by rst_n |
| pending | set by cal at the start of a conversion that presents no code (the first after reset or en, or a mode change), cleared when the calibration ends |
| code | raw code less the register, saturated to -128 and 127; the raw code itself after a calibration, with valid low |
| mux_vin, mux_vmid | the input mux, vmid in a calibration conversion; both open at tick 0 of period 0 and while parked |
| bias_en | rises with en, falls half a clock after the core is parked |
| parked switch lines | rst, a_top, a_fb, a_out, a_m, b_top, b_fb, b_out and b_m closed, every other line open, in reset, powered down and through the first conversion after either, so no node of the core floats |

en rising while clk is high restarts the free clock at once, so the release can come up to one clock
earlier than with a free-running synchronizer clock. The first valid code comes two conversions after en
either way.

| Bench | What it checks | Result, CI run |
|---|---|---|
| tb/controller_tb.sv | every digit pattern in every period, over-range at both ends, mode changes and resets in the middle of a conversion; cal held across the release of rst_n, across en rising and across a mode change; en falling in every period and 1 ps from a clock edge; calibrations of +28 and -29 codes with both code ends; the parked lines, the warm-up conversion, bias_en and no clock edge while powered down; and seeded random conversions in both modes with en and cal, against its own arithmetic | 0 failures in 9,111 codes |
| tb/reset_tb.sv | every output bit while rst_n or en is held low and for three conversions after release, at eleven release offsets down to 1 ps from the edge, both modes | 0 unknown bits |
| flow/run.py | the stock OpenROAD flow on sky130hd at 32 MHz with a 5 % derate, ABC synthesis, no clock tree (each gate drives its own flops), OpenSTA at each Liberty corner alone, then report_power on the routed design with a VCD of the routed netlist in each mode and powered down (tb/power_tb.sv, 200 fast and 50 slow conversions with seeded random decisions) | 0 violations, setup slack 6.929 ns (ss, -40 C), hold slack 0.192 ns (ff, -40 C), 2,933 um2 of cells; 84.8 uW in fast mode and 33.8 uW in slow mode at tt; 0.002 uA (tt) and 1.936 uA (ff_100C_1v95) powered down |

| Controller power, run ef538cb | Clock | Flops | Logic | Total |
|---|---|---|---|---|
| fast mode, tt | 23.5 uW | 51.6 uW | 9.8 uW | 84.8 uW |
| slow mode, tt | 14.3 uW | 16.7 uW | 2.8 uW | 33.8 uW |
| powered down, tt_025C_1v80 | | | | 0.004 uW (0.002 uA) |
| powered down, ff_100C_1v95 | | | | 3.78 uW (1.936 uA) |

Powered down, the controller's current is leakage, nearly all of it at ff_100C_1v95. Dropping the port
buffers and the clock tree and taking ABC's netlist cut the cells from 3,990 to 2,877 um2 and the
leakage from 2.63 to 1.88 uA there. Parking every bottom plate brought them to 2,933 um2 and 1.94 uA. The parasitics come from the flow's one nominal extraction at every
corner.

## Faults

| Fault | Patch | Caught by | Figures |
|---|---|---|---|
| the bias bank's vbp diode drawn 4 um wide instead of 40 um, in the schematic and in the layout | tests/faults/bias_diode_narrow.patch | ota_gain | ota_gain 45.0 dB at ff_hot, fast mode, on the extracted bank (72.2 dB clean), signoff sim on the sources of 6035ecf. The model at ff_hot, fast mode (make fault-model, run on the sources of 8f923da with the schematic bank): INL 5.0 LSB, a missing code, ENOB 5.68 bits |
| the tgate's pMOS gate on en_mid, one driver stage early | tests/faults/tgate_pmos_gate_early_stage.patch | tgate_ron_cold | 4,264 kOhm at ss_cold, 1.605 V |
| d = +1 taken from cmp_hi alone, so a crossed pair reads +1 | tests/faults/crossed_pair_as_plus.patch | controller_bench | 38 failures |
| the offset register cleared by en as well as rst_n, so power-down throws the calibration away | tests/faults/offset_cleared_by_en.patch | controller_bench | 10,837 failures |
| C1A_2 strapped to c2a in the layout (signoff/core.toml) | tests/faults/c1a_unit_on_c2a.patch | lvs | LVS mismatch |

Every fault passes its check in the CI run (faults 4 of 4 and 1 of 1).

## Drawn cells

layout/core.tcl places the capacitor array in the middle, in the schematic's common-centroid order (row
one C1A_1 C2A_1 C1B_1 C2B_1, row two C2B_2 C1B_2 C2A_2 C1A_2) inside grounded strips and dummies at the
unit pitch, so that every active unit has the same neighbours. The OTA's input pair lies below the array
in common centroid (ABBABAAB) on its own n-well tied to the tail, with the summing strap over a grounded
shield right above it. The large OTA devices are drawn as few 25 and 30 um fingers, because the
extraction keeps one device per finger. The sixteen transmission gates are two rows sharing one vdd rail.
The switches' driver inverters take high-Vt pMOS (pfet_01v8_hvt) at the size of the standard ones they
replace, because the standard pMOS leaked about 2 uA a switch at ff_hot with the channel powered down.

layout/comparator.tcl draws the input pair as a cross quad of W 2 halves with a dummy at both ends of
each row, inside a p+ guard ring on vss, so that drain_p and drain_n see mirrored wiring (0.015 fF
apart). The cross-coupled pairs and reset devices are symmetric about the cell's axis, the strobe runs on
two tracks of one length outside the latch tracks, and the SR latch and strobe buffer sit at the far end
from the inputs. layout/bias_bank.tcl draws the ibias diode (eight units), the unit and the group of seven
in two rows of ten L 10 fingers with a dummy at both ends of each row. The diode takes the outer columns
and the group the inner ones, with their centroids within 0.07 of a finger. The vbp and vbn diodes sit
beside them, and the power-down devices (an L 0.5 inverter for en, W 2 sinks on ibias and vbn, an L 0.5
pull-up on vbp) at the end of the strip.

| Figure | Value | Budget | Run |
|---|---|---|---|
| core area (CELL.area_um2 of the LVS check) | 14,876 um2 (96.9 x 153.6 um) | 15,000 um2 | CI run, core_area row |
| comparator area | 288.9 um2 (11.4 x 25.3 um) | 600 um2 | CI run, comparator_area row |
| bias bank area | 967.9 um2 (139.97 x 6.92 um) | 1,200 um2 | CI run, bias_bank_area row |
| DRC, KLayout deck and Magic full rules | no violation in any cell | none | CI run |
| LVS of the core | 222 devices and 33 ports match | match | CI run |
| coupling onto sum, ta and tb from vout, sig and the other pair's bottom plates | 0.436 fF | 0.5 fF | CI run, coupling_quiet_nodes row |
| own-plate fringe, ta to c1a against ta to c2a (and tb) | 0.158 fF apart | 0.2 fF | CI run, strap_balance row |
| strap resistance, by hand from the drawn widths | ta 3.2 ohm, tb 3.0 ohm, sum 7.2 ohm | 20 ohm | layout/core.tcl as drawn |
| LVS of the bias bank | 13 devices and 7 ports match | match | CI run |
| extracted wiring capacitance | core 2,296 fF, comparator 51.7 fF, bias bank 121.4 fF |  | CI run, pex |
| layout fault (C1A_2 strapped to c2a) | caught by LVS | caught | CI run, faults |

The routes between the cells are not drawn. spice/semper_cycle.spice keeps 8 fF on sig (about 80 um of
metal2 from the core to both comparators) and 4 fF on thr for them.

## Threshold budget

`make offset-run` runs the doubler bench in fast mode at tt over 30 fixed-seed mismatch samples with the
drawn cells. The residue offset (the intercept of pair A's fit) is 2.67 mV mean and 5.57 mV sigma, -14.06
to 19.39 mV at 3 sigma, over the threshold budget's 15 mV share. `make offset-sources` puts two thirds of
its variance in the OTA's nMOS mirror (doc/corners.md). Each comparator's threshold adds its decision
error at 3 sigma with kickback (comparator rows, 30 samples, extracted comparators, CI run), the residue
offset at 3 sigma and 5 mV of ladder error, all with the same sign:

| Term | Comparator high | Comparator low |
|---|---|---|
| decision error with mismatch and kickback | 29.16 mV | 15.34 mV |
| residue offset | 19.39 mV | 19.39 mV |
| reference ladder error | 5.00 mV | 5.00 mV |
| total | 53.55 mV | 39.73 mV |
| redundancy, Vref/4 | 87.5 mV | 87.5 mV |

The thresholds keep 34.0 mV of the redundancy at worst, though the residue offset takes more than its
15 mV share. doc/corners.md has the samples and commands.

## Corners outside CI

`make crossings` runs each block's shortest bench at four crossings of the specification's ranges (ss,
-40 C, 1.62 V; ff, 125 C, 1.62 V; ss devices with low passives; ff devices with high passives at 1.98 V),
and the converter at ss_cold with vin at 0.36 and 1.04 V. `make convert-slow` converts the sixteen levels
in slow mode at ss_hot and ff_hot: 0.4775 and 0.495 LSB, sixteen right codes each (extracted core with the
schematic comparators and bias bank, commit 87ade81, 19.4 CPU-minutes a corner). `make sig-kick` looks at
the comparators' reset kick on sig in tick 0 on the extracted converter (a run before the comparators
were drawn): sig reaches 1.31 V at ff_hot, and vout moves by at most 13.4 uV in the quarter tick before
the sampling instant, so the kick is gone by tick 6. doc/corners.md holds every figure and command.

## CPU

Each converter run is its own ngspice process on one thread, because one process runs one d_cosim Icarus
controller. Each figure is the time from a run's start to its log's last write, every run on one thread,
8 cores in all. The CI run (commit 8ff8fa5) was made on a faster machine of the same kind. Run 59545c5
was made on one where a converter run took 11 to 12 minutes alone and 1.45 to 1.7 times as long with
eight at once; there run ef538cb, before the simulator options below, took 138.6 minutes and 951
CPU-minutes, and its ripple benches ran past their time-out.

Signoff's `[spice] options` give ngspice KLU in place of its sparse solver (signoff/core.toml,
signoff/semper_cycle.toml) and, in the converter configuration, device bypass. The benches that tighten
reltol (doubler, core_settle, reset_loop, park_doubling) turn bypass off in their decks, because it moved
their errors (core_step_settling 0.0222 % against 0.0165 % at ss_hot), and the noise and reset-loop
benches keep the sparse solver. The settling bench's rows sum_low and sum_high are judged in both modes,
so its three runs with no mode, which repeated the fast-mode runs, are gone.

| Bench | Configuration | Runs | CPU, CI run | Longest, CI run | CPU, run 59545c5 | Longest, run 59545c5 |
|---|---|---|---|---|---|---|
| model (block runs, the extracted converter in fast mode, the model) | semper_cycle | 8 | 56.5 min | 669 s | 170.9 min | 2,037 s |
| doubler | core | 64 | 58.9 min | 79 s | 135.8 min | 164 s |
| comparator (30 samples at tt, extracted comparators) | semper_cycle | 30 | 55.7 min | 126 s | 118.0 min | 327 s |
| convert (four corners and four mismatch samples at tt, each with a calibration conversion) | semper_cycle | 8 | 47.0 min | 397 s | 80.9 min | 655 s |
| ripple (a clean and a rippled process a corner) | semper_cycle | 4 | 46.0 min | 740 s | 77.2 min | 1,201 s |
| ripple_10mhz (the same) | semper_cycle | 4 | 52.8 min | 881 s | 73.6 min | 1,159 s |
| reset_loop | semper_cycle | 8 | 14.6 min | 180 s | 26.3 min | 281 s |
| core_settle | semper_cycle | 9, now 6 | 22.3 min | 191 s | 25.1 min | 294 s |
| wake (two power-downs and wake-ups a corner) | semper_cycle | 3 | 9.5 min | 195 s | 14.5 min | 317 s |
| power | semper_cycle | 2 | 7.9 min | 409 s | 13.0 min | 632 s |
| park_doubling (two 20 us slow-mode runs, one for each input side, at each of two supplies) | semper_cycle | 2 | | | 11.9 min | 374 s |
| flow (with the power testbench and four reports) | semper_cycle | 1 | 3.1 min | 184 s | 6.2 min | 371 s |
| ota, controller, comparator_resolve, noise, ota_swing, tgate_ron, ota_headroom | semper_cycle | 26 | 3.3 min | 51 s | 6.5 min | 88 s |
| comparator_resolve | comparator | 1 | 0.7 min | 40 s | 1.1 min | 68 s |
| bias_ratio (30 samples and the powered-down bank at four corners) | bias_bank | 34 | 0.3 min | 1 s | 0.6 min | 2 s |
| DRC, LVS and extraction of three cells and the five faults | all | | about 3 min | | about 3 min | |

The CI run took 51.8 minutes of wall time and 382 CPU-minutes (`/usr/bin/time` over `bash .ci/run`).
Run 59545c5 took 100.9 minutes and 767 CPU-minutes, and ended in SIGNOFF PASS for every configuration.
Both are over the specification's 30 minutes. The runs' order puts the longest own rows (park_doubling,
convert_mismatch and the wake rows) ahead of the short ones.

## Open items

signoff/pending lists what is not met, and CI prints it. One own row of a run outside CI misses:

- residue_offset of `make offset-run`, 19.39 mV at 3 sigma against its 15 mV share. The nMOS mirror that
  carries most of it cannot grow without widening the core past its 15,000 um2. One attempt is recorded.
  The offset calibration takes the residue offset out of the codes, but not out of the threshold budget,
  where it still adds to each comparator's decision error.

comparator_budget_high now holds at 28.7 mV (30 samples at tt, -12.6 to 28.7 mV about the mean, run 59545c5). The
comparator did not change: the bias bank's power-down devices and the input mux add devices to every
netlist, so the fixed seeds draw other mismatch values, and a 3-sigma figure of 30 samples carries about
13 % of sampling error in sigma. Its row left signoff/pending because nothing fails under it. Every
configuration ends in SIGNOFF PASS. doc/datasheet.md collects the figures.

## Use

The project needs the sign-off command `signoff` (version 1.6c), ngspice 45, xschem, Magic, Netgen,
KLayout, Icarus Verilog 13, OpenROAD with Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`, by default
/opt/orfs/flow), Python 3 with NumPy, and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure is on the list in signoff/pending.

Two commands do all of the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make convert` | builds the leaf netlists, the controller and the drawn cells, and converts the sixteen levels at tt on the extracted cells after one calibration, printing the codes and the offset before and after it |
| `bash .ci/run` | installs what is missing, builds everything, runs the unit tests and `signoff run` on each configuration in signoff/, and prints signoff/pending |

Other targets: `make layout` (the three drawn cells, in build/layout), `make png` (their pictures),
`make technique` (the converter with vqp and vqn displaced by +50 mV and by -50 mV), `make unit` (tests of
the measurement code), `make controller` (the controller's two benches), and the runs outside CI,
`make offset-run`, `make offset-sources`, `make crossings`, `make convert-slow`, `make sig-kick` and
`make fault-model` (the bias bank fault with the model bench at ff_hot). `make plots` draws the datasheet's curves from the run folders of the last `make signoff`, with
matplotlib installed from the registry into build/.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota, cap_array, tgate, nswitch, tswitch, comparator, bias_bank |
| spice/ | core.spice, input_mux.spice and semper_cycle.spice, the levels above the leaves |
| layout/ | core.tcl, comparator.tcl and bias_bank.tcl for Magic with basics.tcl, their drawing procedures, and a picture of each cell |
| rtl/ | controller.sv |
| model/ | semper_model.sv, the real-number model, and its testbench |
| tb/ | the controller's self-checking testbench, reset test and the power testbench of the routed netlist |
| flow/ | OpenROAD flow configuration, SDC, the flow script and its timing and power scripts |
| benches/ | ngspice decks and their measurement scripts |
| signoff/ | semper_cycle.toml, core.toml, comparator.toml, bias_bank.toml, the specification's limits, the open items |
| runs/ | configurations of the runs outside CI |
| tests/ | unit tests of the measurement code and the model, with their cases, and the planted faults |
| doc/ | datasheet and its plots (with doc/plots.py), design review findings, corner runs, design failure notes |
