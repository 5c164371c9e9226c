# semper-cycle datasheet

semper-cycle is an 8-bit cyclic RSD analog-to-digital converter on SKY130 for the telemetry channel of a
power-management chip. It converts at 500 kS/s in fast mode, for fault response, or at 62.5 kS/s in a
low-power housekeeping mode, from one 1.62 to 1.98 V supply between -40 and 125 C. The input is sampled
in the first bit period, with no separate sample-and-hold, and each later period doubles the residue and
subtracts +Vref, 0 or -Vref. Two comparators at vmid +- Vref/4 decide each digit, so their offsets land
in the redundancy and not in the linearity. There is no analog trim: a calibration conversion of vmid
fills a digital offset register, and a power-down pin stops the channel's supply current.

Every figure below names the run that made it and whether it comes from the drawn cells, extracted (the
OTA, capacitor array and switches of the core, both comparators and the bias bank), from the schematic,
or from the real-number model. "CI run" is `bash .ci/run` on a clean clone of commit 8ff8fa5, which runs
`signoff run` on signoff/semper_cycle.toml and on the configurations of the three drawn cells. "Run
ef538cb" is the same command on commit ef538cb, whose park also holds the bottom plates. It gave the CI
run's figures on every row that it measured, except those that name it, and its ripple benches ran past
the time-out, so the ripple figures are the CI run's. "Run 59545c5" is the same command on commit 59545c5, after ngspice
took KLU and, in the benches at its default reltol, device bypass. It gave the figures of the earlier
runs to the digits printed, except on the rows that name it.

## Block diagram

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

| Block | Contents |
|---|---|
| OTA | two-stage Miller OTA, low-Vt pMOS input pair with its well on the tail, cascoded second-stage load, nulling device that follows the mode |
| Doubler array | C1A, C2A, C1B, C2B of two 0.5 pF cap_mim_m3_1 units each, common centroid, grounded dummy strips |
| Switches | low-Vt transmission gates, nMOS-only switches on the summing node and top plates in an isolated p-well on vmid, a T-switch for the OTA reset, drivers with high-Vt pMOS |
| Input mux | two transmission gates in front of the core, vin or vmid for a calibration |
| Comparators | two instances of one drawn StrongARM latch with a low-Vt cross-quad input pair in a guard ring and a NAND SR latch |
| Bias bank | drawn mirrors of ibias (unit W 2 L 10), the OTA current switched by eight with the mode, power-down devices that pull vbp to vdd, vbn and ibias to vss |
| Controller | tick prescaler, tick and period counters, phase decode, digit capture, RSD to two's complement, signed offset register with a saturating subtractor, reset and power-down synchronizer, clock gates |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | one supply for analog and logic |
| vin | analog in | 0.35 to 1.05 V | input, sampled at tick 6 of period 0 |
| vmid | analog in | 0.700 V | midpoint, top-plate level, last threshold |
| vrefp, vrefn | analog in | 1.050 V, 0.350 V | vmid + Vref and vmid - Vref, Vref = 0.35 V |
| vqp, vqn | analog in | 0.7875 V, 0.6125 V | comparator thresholds vmid + Vref/4 and vmid - Vref/4 |
| ibias | analog in | 10 uA into the pin | reference current of the bias bank |
| clk | digital in | 32 MHz | one tick a clock in fast mode, one tick every eight clocks in slow mode |
| rst_n | digital in | | reset, active low, asserted at once and released on the clock |
| en | digital in | | 1 runs the channel, 0 powers it down; released on the clock |
| mode | digital in | | 1 selects fast mode, 0 slow mode, taken at the start of each conversion |
| cal | digital in | | 1 at the start of a conversion makes it a calibration of vmid |
| code[7:0] | digital out | | two's complement, -128 to 127, less the offset register |
| valid | digital out | | high for one clock when a new code is presented |

The code is floor((vin - vmid) / LSB) with LSB = 2 Vref / 256 = 2.734 mV, less the offset register and
saturated to -128 and 127. A conversion takes eight bit periods of eight ticks (2 us in fast mode, 16 us
in slow mode). Its code is presented with valid as the next conversion starts. The first conversion after
reset or after en rises, and the one in which mode changes, present no valid, so sixteen codes take
seventeen conversions.

### Power-down

With en low the bias bank pulls its gate lines to the rails and takes no current, the comparators are
not strobed, and the controller stops its own clock behind a clock gate. The core is parked with vout,
the summing node, both top plates and all four bottom plates held at vmid through the reset, output,
feedback, midpoint and top-plate switches, so no junction on the summing node is forward-biased while the
OTA has no bias, and no bottom plate leaks away from vmid before the first period that amplifies. The chip's bias generator
should stop the current into ibias while en is low. If it keeps driving it, the bank sinks the current
to vss at a few millivolts.

en reaches the logic through the reset synchronizer, so code and valid clear on a clock edge two clocks
after en falls. The bias bank's enable falls one clock later, after the core is parked, and rises with
en. The first conversion after en rises holds the park while the bias settles and presents no valid, so
the first valid code comes two conversions after en (4 us in fast mode, 32 us in slow mode). Power-down
keeps the offset register. Only rst_n clears it.

### Offset calibration

A conversion that starts with cal high samples vmid instead of vin, through a transmission-gate mux in
front of the core, so the core's own input switches and top-plate instant are those of a normal
conversion. Its raw code goes into a signed offset register, and every later code is presented as the
raw code less the register. The calibration conversion presents no valid, and code shows the register
value from its end until the next valid code. A request that meets a conversion that would present no
valid (the first after reset or en, or one in which mode changes) is held pending until the next
conversion that would. Zero input lies on the edge between codes -1 and 0, so one calibration leaves
the mean offset within one LSB of the ideal quantizer's -0.5 LSB. The ripple figures hold for codes with
the register clear or filled on a quiet supply. A calibration made under a ripple that runs free of clk
keeps the ripple's effect at its own phase, and a later code can then move by more than 1 LSB against a
clean supply, so calibrate while the supply is quiet.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| clock | | 32 | | MHz |
| bias current into ibias | | 10 | | uA |
| input vin | 0.35 | | 1.05 | V |
| source impedance of vin, vqp, vqn | | 1 | | kOhm |
| source impedance of vmid, vrefp, vrefn | | 50 | | Ohm |
| supply ripple, 1 MHz or 10 MHz | | | 30 | mVpp |

The sign-off corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ss_hot (ss,
1.62 V, 125 C, high R and C) and ff_hot (ff, 1.98 V, 125 C, low R and C).

## Electrical characteristics

Worst figure over the four corners and both modes unless a corner is named.

| Parameter | Value | Limit | Where | From | Run |
|---|---|---|---|---|---|
| resolution | 8 bits, LSB 2.734 mV | | | | |
| sixteen DC levels in fast mode after one calibration, worst error after one common offset | 0.51 LSB | 1 LSB | ff_hot | extracted | run 59545c5 |
| the same with mismatch, 4 samples | 0.52 LSB | 1 LSB | tt, sample 4 | extracted | run 59545c5 |
| sixteen DC levels in slow mode | 0.495 LSB | 1 LSB | ff_hot (0.4775 at ss_hot) | extracted core, schematic comparators and bias bank | make convert-slow, commit 87ade81 |
| DNL, thresholds and residue offset at 3 sigma | 0.102 LSB | 0.5 LSB | ss_cold, slow | model | CI run |
| INL, end-point fit, same conditions | 0.089 LSB | 0.75 LSB | ss_cold, slow | model | run 59545c5 |
| ENOB, 4096-point coherent FFT at 0.98 of full scale | 7.969 bits (least) | 7.5 bits (stretch) | ff_hot, fast | model | CI run |
| ENOB with the input-referred noise estimate added | 7.912 bits (least) | | ff_hot, fast | model | CI run |
| model against transistors, sixteen levels | 1 LSB on one code | 1 LSB | ss_hot and ff_hot, fast | model and extracted converter | run 59545c5 |
| code shift under 30 mVpp ripple at 1 MHz, offset register clear | 1 LSB | 1 LSB | every corner | extracted | run 59545c5 |
| code shift under 30 mVpp ripple at 10 MHz, offset register clear | 1 LSB | 1 LSB (stretch) | every corner | extracted | run 59545c5 |
| stored residue moved by 1 MHz ripple, referred to the input | 0.43 LSB | | ss_hot | extracted | run 59545c5 |
| doubling gain error, 8 mismatch samples | 0.111 % | 0.25 % | ss_cold, slow, sample 2 | extracted core | run 59545c5 |
| doubling gain error of pair A in the first slow-mode conversion after reset, through the controller | 0.067 % | 0.25 % | ff, 1.62 V, 125 C (0.054 % at ff_hot) | extracted | run ef538cb |
| output at tick 6 against its settled value | 0.016 % | 0.02 % | ss_hot, fast | extracted | CI run |
| residue offset, 30 mismatch samples | mean 2.67 mV, sigma 5.57 mV | | tt, fast | extracted | make offset-run, commit 521c22f |
| the same referred to the input (it repeats in every doubling, so it sums to almost its own value) | mean 0.98 LSB, 3 sigma -5.1 to 7.1 LSB | | tt, fast | extracted | make offset-run, commit 521c22f |
| mean offset of the sixteen levels, mean of code - x/LSB, before calibration, 4 mismatch samples | -2.25 to -0.06 LSB | | tt, fast | extracted | CI run |
| the same after one calibration (ideal quantizer -0.5 LSB) | -0.31 to 0 LSB | -1.5 to 0.5 LSB | tt, fast | extracted | run 59545c5 |
| the same after one calibration, no mismatch, four corners | -0.50 to +0.50 LSB (+0.50 at ss_hot, where vmid converts to -1) | | every corner, fast | extracted | CI run |
| input mux on-resistance, vin side over the range, vmid side at vmid | 0.782 kOhm | 1 kOhm | ss_cold, 1.605 V | schematic | CI run |
| first valid code after en rises, against the steady calibrated code | 0 LSB | 1 LSB | tt, ss_cold, ff_hot | extracted | CI run |
| the same with cal held high across en rising | 0 LSB | 1 LSB | tt, ss_cold, ff_hot | extracted | CI run |
| wake-up, en rising to the first valid code | 4.06 us (two conversions) | | fast mode, every corner | extracted | CI run |
| summing node below vmid in the first conversion after en | at most 44 mV, never past 0.3 V | 0.3 V for a tick | ff_hot | extracted | run ef538cb |
| OTA DC gain in the amplify state | 69.97 dB | 66 dB | ss_cold, slow | schematic OTA, extracted bias bank | CI run |
| OTA phase margin in the amplify state | 69.03 deg | 60 deg | ff_hot, fast | schematic OTA, extracted bias bank | CI run |
| feedback factor with the whole load on the summing node | 0.453 | 0.37 | ff_hot, fast | schematic | CI run |
| comparator decision error at vqp, mean +- 3 sigma of 30 samples | -12.6 to 28.7 mV | +-60 mV | tt | extracted | run 59545c5 |
| comparator decision error at vqn, mean +- 3 sigma of 30 samples | -11.1 to 15.2 mV | +-60 mV | tt | extracted | run 59545c5 |
| comparator time to resolve 1 mV | 9.51 ns | 10 ns | ss_cold, 1.605 V | extracted | run 59545c5 |
| OTA bias ratio fast to slow against 8, mean +- 3 sigma of 30 samples | -2.08 to 2.14 % | +-3 % | tt | extracted bias bank | CI run |
| input-referred noise, estimate | 0.083 LSB rms (226 uV) | 0.3 LSB | ff_hot, fast | schematic | CI run |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the OTA and switch noise comes
from .noise in the amplify state and kT/C of the sampling pairs is added by hand. The model's DNL and INL
carry the comparators' nominal decision errors at the corner plus their 3-sigma mismatch spread (23.2 and
10.0 mV about the mean, from the comparator rows' 30 samples on the drawn comparators, commit 521c22f),
the residue offsets read at the corner plus the 3-sigma spread of the offset run (16.7 mV, `make
offset-run`, 30 samples at tt on the drawn cells) and 5 mV of ladder error, in the worst of the eight
combinations of signs. The thresholds keep 34.0 mV of the 87.5 mV redundancy.

## Power

| Mode | Transistors at tt | Controller at tt | Channel | Limit | ENOB (model, tt) | Energy per conversion step |
|---|---|---|---|---|---|---|
| fast, 500 kS/s | 284.0 uW | 84.8 uW | 368.7 uW | 900 uW | 7.976 bits | 2.93 pJ |
| slow, 62.5 kS/s | 46.5 uW | 33.8 uW | 80.3 uW | 150 uW | 7.973 bits | 5.12 pJ |

| Powered down, en low, ibias stopped | Analog | Controller | Channel | Limit |
|---|---|---|---|---|
| tt | 0.006 uA | 0.002 uA | 0.008 uA | 1 uA |
| ff_hot (controller at ff_100C_1v95) | 2.53 uA | 1.94 uA | 4.47 uA | 10 uA |

The transistor figure comes from the whole converter on the drawn cells, extracted, after reset, over two
valid conversions at tt (power bench, run ef538cb). The powered-down analog figure is the supply current over
the last microsecond of 3 us with en low (wake bench, CI run), with the bench's 10 uA into ibias stopped
while en is low, as the chip's bias generator is expected to do. The controller runs in ngspice through
d_cosim and draws nothing there, so its figure comes from OpenSTA's report_power on the routed controller
with the parasitics of the flow and the switching activity of a VCD of the routed netlist converting in
that mode or powered down (flow bench, run ef538cb). Benches share no results, so the channel's figure is the
sum of the two. The energy per conversion step is the Walden figure, P / (2^ENOB fs), with the
controller included.

## Area

| Part | Area | Source |
|---|---|---|
| core (OTA, capacitor array, switches) | 14,876 um2 (96.9 x 153.6 um) | drawn, CELL.area_um2 of the LVS check, CI run |
| two comparators | 577.8 um2 (2 x 288.9 um2, 11.4 x 25.3 um each) | drawn, CI run |
| bias bank | 967.9 um2 | drawn, CI run |
| controller | 2,933 um2 of standard cells, about 4,200 um2 placed at 70 % utilisation | cell area from the OpenROAD flow on sky130hd, run ef538cb; the placed figure is an estimate |
| total | about 20,600 um2 | sum of the above without the routes between the cells, against a budget of 25,000 um2 |

| Core | Comparator | Bias bank |
|---|---|---|
| ![The drawn core](../layout/core.png) | ![The drawn comparator](../layout/comparator.png) | ![The drawn bias bank](../layout/bias_bank.png) |

## Curves

![Model transfer, DNL and INL at the worst corner](model_linearity.png)

![Model spectrum](model_spectrum.png)

![OTA loop gain in the amplify state](ota_loop.png)

The loop gain falls below a few kHz because the bench's DC hold and, at 125 C, the junctions of the
switches on the summing node load it there. The DC gain row reads the OTA's own gain, and the feedback
factor is read on the capacitive plateau at 100 kHz.

![Sixteen-level test under supply ripple](ripple.png)

## A bank of channels on one reference

We expect a bank of these channels to share vmid, vrefp, vrefn, vqp, vqn and ibias, with one clock and
one mode pin, and to correct each channel's offset digitally.

- Every channel switches its C2 capacitors (1 pF a pair) onto vrefp, vmid or vrefn at tick 1 of every
  period, so each reference sees a charge step of up to 0.35 pC a channel a period. The bench's 50 Ohm
  sources settle one channel in well under a tick. A bank needs the references buffered or decoupled so
  that the step of N channels at once still settles by tick 6, or the channels staggered by a tick.
- vqp and vqn feed only comparator gates through 1 kOhm, so they load the ladder lightly. The
  comparators' kick returns through them, which the redundancy absorbs within 87.5 mV.
- The residue offset differs from channel to channel (5.6 mV sigma at tt, about two codes), and each
  channel removes its own with cal. We expect the bank to raise cal on every channel once the references
  have settled after power-up, while the supply is quiet, and again after a large change of temperature.
  Every channel samples the shared vmid through its own mux and top-plate switches, so the register holds
  the channel's own offset including the charge that its switches inject. The register survives power-down, so a channel that
  sleeps between readings needs no new calibration on waking.
- After one calibration the mean offset of each channel lies within one LSB of the ideal quantizer's
  -0.5 LSB (calibrated_offset row), so the corrected codes of the channels at one input differ by at most
  one or two codes where uncorrected they differ by the residue offset's spread. Gain mismatch between
  channels comes from C2/C1 and is below 0.1 % (doubler_gain row), under half a code at full scale, so no
  gain correction is planned.
- A channel that powers down parks its core on vmid. As vout and the four 1 pF bottom plates settle
  there, up to about 1.4 pC (4 pF at Vref from vmid, by hand) moves into the shared vmid, and the
  channel's bias bank takes about 1 us to come back. In a bank, en
  should therefore change only at a frame boundary shared by every channel, away from the other channels'
  sampling instants at tick 6.
- Each channel's bias bank takes its own 10 uA into ibias, from one output of a master mirror, so a
  fault in one channel's OTA does not move another's current.
