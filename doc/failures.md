# Design failures

Each entry is a failure met while building the converter, with its cause and the fix that stands.

## OTA loop break stalled the transient
The first loop break for the ota bench was a 1 TH inductor with a 1 F injection capacitor. The slew
step drove 1 ns edges into the 1 F capacitor and ngspice stopped with "timestep too small". The
bench now drives the OTA input from a controlled source referred to an RC hold of the output
(1 GOhm, 1 F), with no inductor.

## Phase margin read as 48 degrees
The phase of the loop gain was first referred to its value at 1 Hz, which the switch junctions'
leakage moves by about 30 degrees. The bench now takes the wrapped phase at crossover, so the
margin is 180 degrees plus that phase.

## Miller capacitor isolated by the nulling device
The first nulling transistor (W = 1 um) was about 92 kOhm, so the Miller capacitor did nothing.
The triode device M14 is now sized from its operating-point gds to about 4 kOhm at tt.

## OTA close to oscillation in unity feedback
With M6 at W 80 L 2 and about 5 kOhm of nulling resistance, the loaded loop had 80 degrees, but the
light-load unity loop of period 0 crossed near 110 MHz with 14 degrees, because the gain there
stays flat at gm1 Rz gm6 / (w CL). M6 went to L = 1.5 um and Rz to about 4 kOhm.

## OTA gain of 68 dB
A plain pMOS load and a 1 um input pair left the gain at 68 dB against the 72 dB target. The load
is now cascoded, biased locally from vbn, and the pair is 1.5 um long.

## Nulling replica short of headroom
At ss_cold and 1.605 V the nulling source M11 kept only 47 mV of vds - vdsat. M12 was widened.

## Converter codes 1 % short of full scale
The first whole-converter run at tt gave codes 1 % short of full scale (convert.error_lsb 1.51).
The doubler bench traced it to pair B, with 0.67 % of gain error against 0.08 % for pair A. Every
switch opens at tick 0, and the feedback switch a_fb, at the level of vout, cut off before a_sum at
0.7 V. Charge that followed the residue was trapped on the OTA's input gate and carried into pair
B's amplify phase. Opening a_sum 3 ns early in a trial run took pair B to 0.07 %. The tgate now
drives its pMOS gate one inverter after its nMOS gate, so both devices cut off together at 0.7 V and
the summing switches open first for any residue. Pair B is now 0.07 % at tt and the converter's
error is 0.48 LSB.

## Doubler fit bent by the simulator's tolerance
With the default reltol of 1e-3, the stored outputs moved by 0.3 to 0.5 mV from run to run, which
bent the doubler fit. The doubler and core_settle decks set reltol = 1e-5.

## Leakage onto the summing node
At ss_hot and ff_hot the core output crept by about 12 uV a tick in hold (core_step_settling 0.021 % and
0.029 % in fast mode against 0.02 %). A T-switch for rst and nMOS-only switches on sum, ta and tb took
it only to 8 uV a tick at ff_hot, and slow mode, which holds eight times longer, gave 0.196 % at ff_hot
and 0.154 % at ss_hot. An operating point of one switch at ff_hot showed the cause: the n+ junctions of
the switches on the summing node leak about 70 pA each to the substrate at 125 C, about 0.3 nA in all,
whatever the switch's own Vds. The nMOS devices on sum, ta and tb (nswitch, and the T-switch's inner
device and shunt) now sit in an isolated p-well on vmid inside deep n-well. Their junctions see no bias,
so the drift fell to under 1 uV a tick, and the step error to 0.0019 % at worst in both modes. The body
effect went with it: the nMOS-only switch is 0.53 kOhm within 20 mV of vmid at ss_cold, 1.605 V.

## Doubling after the operating point
The first frame of the doubler deck came out about 3 mV off at ff_hot, whatever its level, which put
pair A at 0.40 % in slow mode. The core leaves the operating point with its summing node floating, so
the first doubling does not start from the state that every later one does. The deck now opens with a
frame at vmid that is not fitted, and pair A is 0.049 % there.

## Comparator decided by the other one's kickback
With a strong tail (W 4 L 0.15) the StrongARM integrated for only 0.3 ns. The kick of the other
comparator on sig, seen through the vin path's 1 kOhm and tgate while vqp sits behind 1 kOhm alone,
then set the decision, 17.5 mV off at tt. A weak tail (0.42/1) stretches the integration to
nanoseconds and brings the error to 5.5 mV, at the cost of 7.7 ns to resolve 1 mV at ss_cold.

## Hysteresis from the SR latch
With the NAND SR latch on the latch nodes, a +1 mV input at ss_cold decided low. The input
capacitance of the NAND's series nMOS depends on the stored state, which pulled the comparator
towards its last decision. Two inverters per side now stand in front of the NAND gates, the first
skewed to a low threshold so that the common droop of both nodes during integration does not trip
it.

## Comparisons in an ngspice control block
`let x = a < 2` in a .control block is read as input redirected from a file named "2", so the
comparison does nothing and gives no error. The benches use lt and gt.

## Core area over its budget
The first drawn core was 18,739 um2 against 15,000 um2, with the switches in two rows of full-width
transmission gates and the Miller capacitor in a column of its own beside the array. Moving the Miller
capacitor over the OTA's tall row and the small OTA devices beside the input pair brought it to
17,322 um2. The transmission gate then got its a and b ports over the devices, the second row of gates
was mirrored onto the first row's vdd rail and n-well, and the small nMOS devices filled the spacing that
rst's deep n-well must keep from the pair's n-well anyway. The core is now 14,876 um2.

## Model decks ran slow mode in fast mode
The model bench first put `.param fast` right after the run's header and ahead of the deck body. The
decks carry their own `.param fast=1`, and in ngspice the last definition of a name wins, so the
slow-mode block runs simulated the fast bias. The mode now goes after the body, as signoff's own run
decks place it.

## Transition search missed the bottom code edge
The model's first ramp ran from 129 LSB below vmid. With the residue offset at its 3-sigma spread
the transfer shifts by about 7 LSB, so edge -127 lay below the ramp's start and was never crossed. The
ramp now covers 140 LSB on each side.

## Circuit fault too gross for the model
The first bias bank fault tied the vbn mirror's gate to vdd. The OTA's gain fell below its row, but in
fast mode the OTA could no longer hold its output, the doubler's outputs left the 0 to 2 V range, and
the model bench could take no parameters from it. The planted fault now narrows the vbp diode, which
cuts the fast-mode gain to 42 dB at ff_hot while the doubler still works, so the model's figures move
with it.

## Ripple rows judged on the schematic core
The ripple bench wrote its own converter deck and kept spice/semper_cycle.spice's include of
spice/core.spice, after signoff's netlist. The later definition won, so both ripple rows and the residue
disturbance were taken on the schematic core without its wire loads, while the documents called them
extracted. Every command bench now builds its converter deck through benches/converter_deck.py, which
drops every include but signoff's header and netlist and stops when the netlist lacks a cell of the
converter. tests/test_converter_deck.py fails when a schematic include is left in or when a command bench
leaves a drawn cell out of its cell list.

## Slow mode stopped after eight codes
A sixteen-level run in slow mode stopped at 153.1 us with "timestep too small" on the controller's output
bridge, at ss_hot and ff_hot. The fixture moved vin exactly on a rising clock edge, and late in the run the
two breakpoints lay closer than the time resolution. The input steps now lie a quarter clock after an
edge, and `make convert-slow` converts the sixteen levels in slow mode at ss_hot and ff_hot.

## Model one code high against the converter
The model took pair A's residue offset from the doubler bench, which feeds pair A from vin. In the
converter only period 1 doubles a sample of vin. In periods 3, 5 and 7 pair A samples vout through the
same switches as pair B, and its offset there is pair B's. Read back from the stored residues of the
extracted converter at tt (before the comparators and bias bank were drawn), the first doubling has
1.18 mV, pair A's later ones -0.57 mV and pair B -0.58 mV, against intercepts of 1.37 and -0.53 mV. Applying 1.37 mV to every doubling of pair A made the
model read one code high on 4 of the sixteen levels. The model now has an offset for the first doubling
of its own.

## Bias ratio missed with the planned sizes
The plan sized the bias bank's unit at W 4 L 4 (four times the first area at the same W/L), from a hand
estimate with gm/I near 12 /V. At 1.25 uA the kit gives 16.3 /V, and 30 fixed-seed samples at tt on the
schematic gave a sigma of 1.61 %, so the ratio spread to -5.15 to +4.52 % at 3 sigma against 3 %. The
spread falls about as 1/L, so the unit is W 2 L 10 (gm/I 8.3 /V), the group seven such units and the
ibias diode eight, drawn in two rows of ten fingers. On the schematic it gives -2.47 to +2.17 %.

## Residue offset over its share
The residue offset's sigma, 5.72 mV on the extracted core, is twice the OTA's input-referred offset.
`make offset-sources` splits that offset by device from the kit's Pelgrom coefficients and each device's
gm at tt: 1.62 mV from the pair and 2.35 mV from the nMOS mirror (nfet_01v8_lvt, 5.456 mV um, W 6 L 1.5),
2.86 mV in all, so the mirror carries two thirds of the variance. The first attempt was the mirror at
W 12 L 3, four times the area at the same W/L. By the same sum it would halve the mirror's share and
bring the residue offset to about 13.8 mV at 3 sigma. The mirror sits in the row that sets the core's
width, and the longer gates widened the drawn core from 96.9 to 99.9 um, 15,370 um2 against the core's
15,000 um2 budget, so the attempt was not taken. The residue offset stays listed in signoff/pending.

## Comparator input pair in one row
The first drawn comparator had its input pair as ABBA in one row. drain_p carried 0.65 fF more wiring
than drain_n, and the cell had over 1 mV of offset, so it could not resolve 1 mV. The pair is now a cross
quad of W 2 halves with a dummy at both ends of each row, whose wiring mirrors with p and n swapped, and
the drains differ by 0.015 fF. A single strobe track between the latch tracks then coupled 0.1 fF more
into latch_n (-1.2 mV). Two strobe tracks of one length now run outside the latch tracks, and the offset
without mismatch is under 0.15 mV.

## Drawn comparator too slow, then over its share
With the schematic's weak tail (W 0.42 L 1) the drawn comparator took 14.7 ns to resolve 1 mV at vqn at
ss_cold and 1.605 V against 10 ns, and even with no wiring capacitance at all it took 8.07 ns. The
tail is now W 1.5 (9.49 ns). A stronger tail ends the integration sooner, so the kick from the low
comparator on sig weighs more: the high comparator's error without mismatch rose from 3.6 to 10 mV on the
vin path, and over 30 samples at tt it spreads from -14.2 to 32.1 mV at 3 sigma against the plan's 30 mV
(the locked row's 60 mV holds). About 0.6 fF of wiring between drain_p and inp adds to the kick. Moving
the top row's gate contacts into the gap may cut it, and that is not tried yet. The row stays listed in
signoff/pending.

## Comparator bench with the drawn core's load on sig
The third attempt at the high comparator's share gave sig and thr in the comparator bench the load that
the converter has: 36 fF of extracted core wiring on each and the routes between the cells (44 and 40 fF
in place of 20 and 10 fF), so that the low comparator's kick divides as it does in the converter. Over the
same 30 samples the high comparator moved only from -14.2 to 32.1 mV to -14.2 to 31.9 mV at 3 sigma (mean
8.9 mV, sigma 7.7 mV, against 3.3 mV for the low comparator). The kick is not what sets the spread, so the
row stays listed with three attempts. The next step is the high comparator's mismatch on the vin path,
where its error is largest.

## Summing node below vmid through power-down
In the first power-down runs the bias bank took en straight from the pin and the controller opened every
switch two clocks later. en fell while pair A amplified, the OTA lost its bias with a_sum closed, vout
fell to 0.44 V and pulled the summing node to 0.27 V, 0.43 V below vmid, where it stayed for the whole
power-down. The first conversion after en rose kept it more than 0.3 V below vmid for 118.5 ns (wake
bench, tt, extracted cells). Holding the switches open was not enough either: with the bias enable
delayed past the park, the OTA's output still fell to 0.38 V as the bias came back with rst closed (0.335 V
below vmid). The controller then parked the core with vout, the summing node and both top plates on vmid
(rst, a_out, a_m, a_top and b_top closed) in reset, while powered down and through the whole first
conversion after either, and the bias bank's enable falls half a clock after the park. The summing node
stays within 41 mV of vmid at tt, ss_cold and ff_hot.

## Switch drivers leaking 36 uA powered down
The first power-down run at ff_hot drew 41.8 uA from vdd against 8 uA. An operating point of the parked
converter put 36.1 uA in the core, 4.2 uA in the input mux and 1.7 uA in the comparators, and a lone
transmission gate drew 2.1 uA whether open or closed. Nearly all of it was the standard-Vt pMOS of the
driver inverters at L 0.15: with those at L 0.5 the gate drew 2.2 nA, and with pfet_01v8_hvt at the same
size 3.3 nA. The drivers of the transmission gate, the nMOS-only switch and the T-switch are now high-Vt
pMOS of the same size, so the drawn core keeps its geometry. At ss_cold and 1.605 V the gate's edges came
20 to 60 ps later and the pMOS still cuts off after the nMOS. The converter draws 2.5 uA powered down at
ff_hot.

## Bias bank's sink gate on the rail
The first drawing of the power-down devices made the two L 0.15 sinks one two-finger device, and the
generator put one finger's gate contact at the bottom, on the vss rail, where it would have floated. They
are now two single-finger devices with top contacts joined by a metal1 bar. ibias reaches the sink on
metal3, because the group's join and the switch bars block metal2.

## Controller clocked while powered down
The first powered-down controller kept its synchronizer on the free 32 MHz clock behind the stock clock
tree. report_power gave 4.62 uA at tt and 7.71 uA at ff_100C_1v95 (rows 0.5 and 2 uA), 4.9 of 8.3 uW at tt
in three clkbuf_2 ahead of the synchronizer. Without that tree the two flops and the latch gate still took
about 108 fJ a cycle, 1.90 uA at tt. Now clk reaches the logic only through one sky130_fd_sc_hd__o211a_1,
with the clock on its B1 input (0.1 fJ a cycle when shut), which passes it while en is high or the
synchronizer still holds state. The parking flop samples both synchronizer flops, because after an en
pulse of one clock they swap on one edge and the gate's enable could drop for their skew while the clock
is high.

## Gate enable left untimed
The synchronizer and the parking flop feed the enable of their own clock, a loop through their clock pins.
OpenSTA cut it inside the enable logic and left those paths untimed without a check_setup warning. The
gate is now one cell with en and the synchronizer's state on separate pins, a data check times the state
pin against clk with a multicycle that pairs the right edges (without it the check compared the falling
edge's launch with the rising edge before it, -17.7 ns), and flow/sta.tcl fails unless the loop is cut
at that pin alone.

## Controller leakage at ff_100C_1v95
With the clock stopped the controller still drew 2.72 uA at ff_100C_1v95, all leakage, against 2 uA. The
forty port buffers leaked about 0.3 uA and the clock tree 0.05 uA, and -noabc kept a larger netlist.
ABC synthesis, no port buffers, no clock tree (each latch gate drives its own flops) and own gates for
the offset and code registers took the cells from 3,990 to 2,877 um2 and the current to 1.88 uA, while
fast-mode power fell from 139.3 to 81.0 uW because the registers written once a conversion are clocked
once a conversion.

## Bottom plates floating through the park
That park left c1a, c1b and c2b floating. At 125 C pair B's bottom plates leaked toward vss through the
16 us park of slow mode, and at tick 1 of period 1 of the first conversion after it b_fb and b_out put
them on vout while pair A amplified. The step pulled vout and, through C1A, the summing node down to
0.45 V, where the summing-node switches' junctions conduct at 125 C, and the slow-mode OTA recovered too
late. Pair A's first doubling after reset erred by 0.382 % at ff_hot and 0.560 % at ff, 1.62 V, 125 C
(park_doubling bench, extracted cells, against 0.25 %). The doubler bench missed it because it starts
from the operating point and drops its first frame, so pair B never floats for more than one period.
The park now also closes a_fb, b_fb, b_out and b_m, so every bottom plate sits on vout at vmid, and the
same runs give 0.054 % and 0.067 %.

## Sign-off past two hours on a slower machine
On an 8-core machine of about a third of the speed the clean-clone run of `bash .ci/run` took 138.6
minutes and 951 CPU-minutes (ef538cb), and the ripple benches ran past their time-out. One converter run
took 11 to 12 minutes alone there and 1.45 to 1.7 times as long with eight at once, and the matrix load,
the devices' evaluation, took 71 % of it. KLU in place of ngspice's sparse solver, with device bypass in
the converter benches (`[spice] options` in signoff/semper_cycle.toml and signoff/core.toml), cut a
converter run by about a third and a doubler run by 18 %, and the settling bench lost three runs that
repeated its fast-mode runs. Bypass also reached the benches that tighten reltol: in the first run with
it core_step_settling read 0.0222 % at ss_hot against 0.02 % (0.0165 % without), and the reset loop's
gain runs found an operating point with no 0 dB crossing at three of eight points. Those benches now turn
bypass off, and the reset-loop bench keeps the sparse solver.
