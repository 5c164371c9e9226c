Design review findings
======================

The plan was read by reviewers who had no part in it, each working concrete cases through it by hand.
We keep their findings here with the fix and the test or run that covers each. A test that comes with a
later part says which part brings it.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With eight ternary digits the last step had no redundancy: high comparator 75 mV high,
       vin = vmid + 2.5 mV gives code 0 where 1 is right (model \|DNL\| 0.64 LSB).
     - serious
     - Seven ternary digits, then one binary decision at vmid taken by the low comparator with its
       threshold switched to vmid in period 7; code = M - 1 + b.
     - ``make technique`` (vqp and vqn displaced by +-50 mV at tt). tests/test_model.py: with the
       high comparator 75 mV high, vmid + 2.5 mV gives code 0 and vmid + 2.8 mV gives 1, which is
       floor(x/LSB) for both. model_dnl at every corner in both modes.
   * - Transistor codes carry the residue offset (2 Vos and charge injection, up to 5.5 LSB) that a
       model without offset lacks, so model and transistors disagree on raw codes.
     - serious
     - The model's agreement run takes the residue offset from the doubler fit and the nominal
       thresholds; the 3-sigma values serve DNL and INL only.
     - model_agreement at every corner in fast mode, which runs the sixteen levels on the extracted
       core itself. tests/test_model.py: a 5.47 mV residue offset moves all sixteen codes by exactly
       two.
   * - A two-pole loop at the locked 60 degrees leaves 0.16 % at tick 6, and slewing from 1.98 V at
       30 V/us takes 52 ns against 40 ns.
     - serious
     - Loop crossover of at least 12 MHz with at least 70 degrees in the amplify state, slew at least
       40 V/us at ff_hot.
     - core_settle (step error at tick 6 against 8 ticks later), the ota and doubler benches.
   * - pfet_01v8 at ss and -40 C carries 10 nA with 0.92 V across it, so a standard pMOS pair is off;
       the ripple takes vdd to 1.605 V.
     - serious
     - pfet_01v8_lvt pair with its well on the common source; feedback factor 0.40 and a 72 dB gain
       target in every budget.
     - ota_headroom at ss_cold with vdd = 1.605 V prints the least vds - vdsat.
   * - Standard transmission gates measure 212 to 265 kOhm between 0.85 and 0.9 V at ss_cold.
     - serious
     - Low-Vt devices in the tgate cell, widened to under 1 kOhm over 0.35 to 1.05 V.
     - tgate_ron at ss_cold with vdd = 1.605 V and at tt; convert at ss_cold.
   * - One deck with clean, 1 MHz and 10 MHz runs takes about 25 minutes, and a second Icarus
       controller in one ngspice process stops the run.
     - serious
     - ripple and ripple_10mhz are separate benches, each a clean and a rippled process.
     - The CPU time of one convert run at ss_cold and ff_hot and the CI wall time are in the README.
   * - The drawn core had no configuration that runs DRC, LVS and extraction, so a layout fault or
       0.2 % of coupling onto the summing node passes every row.
     - serious
     - A configuration of kind analog for the core alone, holding doubler_gain on the extracted netlist
       in both modes at every corner, with the layout fault planted there.
     - signoff/core.toml in the CI run: DRC, LVS and extraction pass, doubler_gain holds on the
       extracted netlist, and the layout fault is caught by LVS.
   * - The comparator bench measured one comparator alone, so the kick of the first to decide was left
       out.
     - minor
     - Both comparators on the mux node, from the vin path and the vout path, the worse printed.
     - comparator rows.
   * - Pair B fed over vmid +- Vref/2 clips at its output.
     - minor
     - Pair B takes pair A's outputs for inputs within Vref/4 of vmid and is fitted against its own
       input.
     - doubler bench; tests/test_doubler_fit.py (2.004 and 1.996 both give 0.20 %, in both orders).
   * - The sampling network's time constant was not budgeted (6 to 8 ns with 2 kOhm switches).
     - minor
     - Under 3 ns.
     - core_settle prints the voltage stored on the sampling pair against vout at tick 6.
   * - The finite-gain share used mid-scale gain, while residues span 0.34 to 1.06 V.
     - minor
     - Output stage swings 0.30 to 1.10 V with at least 66 dB of incremental gain over 0.35 to
       1.05 V.
     - ota_swing prints the least incremental gain.
   * - A standard-Vt StrongARM is below threshold at 0.6125 V or 0.7875 V at ss_cold, and an
       unresolved latch keeps the last digit.
     - minor
     - Low-Vt input pair.
     - comparator_resolve at ss_cold with vdd = 1.605 V prints the resolve time for 1 mV at vqn, vqp
       and vmid.
   * - The first sixteen levels spanned only 0.405 to 0.995 V.
     - minor
     - Levels now span 0.385 to 1.015 V.
     - convert; ``make crossings`` converts 0.36 and 1.04 V at ss_cold on the extracted core to -125
       and 124.
   * - A 1 MHz ripple phase-stepped by 1/16 of its period puts every edge on an even tick, so no edge
       falls shortly before a sampling instant (an edge 10 ns early leaves 9 mV on vout).
     - serious
     - The ripple bench walks an edge from 0 to 60 ns ahead of tick 6 of period 1 in 4 ns steps
       over the sixteen levels, rising and falling in turn; at 10 MHz the walk covers half a period.
     - ripple and ripple_10mhz; tests/test_ripple.py checks where the edges land.
   * - The DNL and INL runs left out the residue offset, so a comparator at +60 mV with +30 mV of
       residue offset and +5 mV of ladder error exhausts the redundancy unseen (2.7 LSB of DNL).
     - serious
     - The model's DNL and INL runs add the 3-sigma residue offset from the doubler's mismatch
       samples and the 5 mV ladder error to the thresholds, in the worst combination of signs.
     - model_dnl and model_inl at every corner in both modes, in the worst of eight combinations of
       signs. The bench also prints the DNL with the comparators at the rows' bound of 60 mV.
   * - In period 0 the OTA sits in unity feedback through rst with only the open switches on its
       output, and no committed bench measured that loop. A larger nulling resistance makes it
       cross again above 100 MHz with little or no margin.
     - serious
     - benches/reset_loop.sp holds the period-0 state with the tswitch closed. It reads the least
       margin over every 0 dB crossing by Tian's double injection at the OTA gate, and releases
       the output from 1.05 V and from 0.35 V as rst closes at tick 1. Rows reset_loop_margin
       (at least 45 deg), reset_loop_settling (at most 0.01 % of the step at tick 6) and
       reset_loop_overshoot (at most 1 %), both modes, every corner.
     - reset_loop at tt, ss_cold, ss_hot and ff_hot in both modes, schematic: least margin
       80.5 deg (ss_cold, fast, 29 MHz), worst error at tick 6 0.0006 %, overshoot under
       0.002 %. A copy of the OTA with its nulling device narrowed from 16 to 4 um reads -14 deg
       at 140 MHz (tt, fast).
   * - The ota bench drove the OTA input from an ideal source, so the summing node lacked the OTA's
       own input gate (0.56 pF of gate area) and the crossover was expected to read about 20 %
       high.
     - minor
     - The loop is broken at the OTA gate by Tian's double injection, with every core switch in
       the amplify state of period 1 around it. The bench prints ota.feedback_factor on the
       capacitive plateau at 100 kHz, held by the feedback_factor row (at least 0.37 at ff_hot).
     - ota at tt, fast, schematic: the gate loads the summing node with 0.07 to 0.15 pF only,
       because the tail, which also carries the pair's well, follows it. The old break reads the
       crossover 6 % high (14.82 against 13.95 MHz). Feedback factor 0.453 at ff_hot, fast mode.
   * - The ripple rows count whole codes, so a shift of 1 LSB or less says nothing about the
       margin left.
     - minor
     - ripple.py also prints residue_disturbance_lsb, the largest difference of the stored residue
       at tick 6 of periods 1 to 7 between the rippled and the clean run, divided by 2^k and
       referred to the input. It is a datasheet figure, with no row.
     - tests/test_ripple.py; ripple at tt, schematic: 0.27 LSB (conversion 1, period 2), with a
       code shift of 1 LSB.
   * - rst was the one switch with vout on one side and sum on the other. Open, it leaked about
       0.4 nA with the residue across it, and drawn, its facing drain and source strips would put
       about 5 fF across C1 (0.5 % of gain at ff_hot).
     - serious
     - rst is a T-switch (tswitch): two 6 um nMOS in series with the middle node pulled to vmid
       while open. The leakage that remained came from the n+ junctions of every switch on the
       summing node (about 70 pA each at 125 C), so those devices sit in an isolated p-well on
       vmid inside deep n-well.
     - core_settle in both modes at tt, ss_hot and ff_hot, schematic: step error 0.0019 % at worst
       (ss_hot, fast), hold drift under 1 uV a tick. coupling on the extracted core: sum to vout
       0.022 fF.
   * - The switches on sum, ta and tb carried the 40 um pMOS of the tgate, whose junction and
       channel took the feedback factor to about 0.34 at ff_hot and whose charge injection
       depended on the level passed.
     - serious
     - These nodes only ever sit near vmid, so their switches (a_top, a_sum, b_top, b_sum) are the
       nMOS-only cell nswitch, 6 um in two fingers, in the isolated p-well on vmid.
     - ota at ff_hot: feedback factor 0.453 (fast) and 0.456 (slow) with the whole load on sum,
       schematic. tgate_ron at ss_cold, 1.605 V: nswitch 0.53 kOhm within 20 mV of vmid.
   * - The comparator node sig floats through tick 0, and the comparators' reset kick takes it to
       about 1.45 V at ff_hot before the mux closes at tick 1, which lands on vout or on vin.
     - minor
     - None needed: the kick settles long before tick 6, so sig is left floating in tick 0.
     - make sig-kick on the extracted core, first conversion after reset left out: sig reaches
       1.31 V (ff_hot) and 1.19 V (ss_hot) in tick 0, and vout moves by 13.4 uV (ff_hot) and
       13.1 uV (ss_hot) at worst over 16 periods in the quarter tick that ends 1 ns before tick 6.
   * - cw_sig and cw_thr model the routes out to the comparators, which stay schematic, so they
       would have gone with the core's estimated loads. The 3 ns sampling limit also contradicted
       the 2 kOhm allowed for bottom-plate switches.
     - minor
     - Both loads sit in spice/semper_cycle.spice. Every switch on the sampling path is held under
       1 kOhm.
     - tgate_ron at ss_cold, 1.605 V: tgate 0.78 kOhm over 0.35 to 1.05 V, nswitch 0.53 kOhm near
       vmid (rows tgate_ron_cold and nswitch_ron_cold).
   * - The README named the machine's install path of the sign-off command.
     - minor
     - The README names the command and its version (signoff 1.6c).
     - README.
   * - The core could not fit in 0.012 mm2: the array with full dummies is 7,500 um2 and the bare
       devices another 3,800 um2.
     - serious
     - The core's budget is 0.015 mm2, with narrow grounded strips as dummies at the unit pitch.
     - core_area row of signoff/core.toml (CELL.area_um2 of the LVS check).
   * - The extracted core keeps one device per finger and every small capacitor, which about
       doubles a run, so CI would take 55 to 78 minutes on 8 cores.
     - serious
     - CI is budgeted at 300 CPU-minutes. The large OTA devices are drawn as few 25 to 30 um
       fingers, the doubler deck fits six levels at a coarser step, and one extracted doubler and
       converter run are timed before the whole CI run.
     - One extracted doubler run at ss_cold took 50 s and one extracted converter run 5 min 22 s
       (signoff sim, one thread). The README gives each bench's cost and the CI time.
   * - The coupling list left out c2a and c2b, though ta faces c1b and c2b edges and tb faces c2a
       and c1a edges, and Magic's metal4 fringe onto metal3 is about 70 aF/um.
     - minor
     - The budget covers every bottom-plate net of the other pair, and ta to c1a is held equal to
       ta to c2a.
     - coupling bench of signoff/core.toml on the extracted core: 0.41 fF in all against 0.5 fF,
       own-plate difference 0.16 fF against 0.2 fF.
   * - A capacitance-only extraction does not see strap resistance.
     - minor
     - Checked by hand from the drawn widths and lengths (metal3 and metal4 0.047 ohm/sq, metal5
       0.029 ohm/sq).
     - ta 3.2 ohm and tb 3.0 ohm from the switch port to the farthest unit, the summing strap
       7.2 ohm from a_sum to b_sum, all under 20 ohm (layout/core.tcl as drawn, vias left out).
   * - rst_n released next to a clock edge could reach some of the controller's registers one
       cycle before the others and leave the prescaler and the tick and period counters split.
       Found by reading the controller; no run showed it.
     - serious
     - A two-flop synchronizer releases every register on one clock edge; assertion stays
       asynchronous.
     - The Icarus reset test releases rst_n at eleven offsets from -10 ns to +10 ns around the edge,
       down to 1 ps, in both modes (controller_reset). The controller bench resets in the middle of a
       conversion and checks that the next valid codes are right (controller_bench).

Review of the drawn core and the model
--------------------------------------

These cases come from the run decks of a repeated clean-clone CI run, the waveforms of the whole
extracted converter at ff_hot, and inputs the project had not run before (off-grid levels, a sine ripple
not locked to the clock, a ramp, and the sixteen levels in slow mode). The last one, finding 25 of the
plan of the drawn blocks, came from a hand estimate of the bias bank's mismatch.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The ripple bench listed no core cell and included spice/core.spice after signoff's netlist, so
       both ripple rows and the residue disturbance were taken on the schematic core, while the
       documents called them extracted.
     - serious
     - benches/converter_deck.py builds the converter deck of every command bench (ripple,
       ripple_10mhz, model). It drops every include but signoff's header and netlist and stops when
       the netlist lacks the core, the bias bank or the comparator. Both ripple benches list every
       drawn cell.
     - tests/test_converter_deck.py fails on a schematic include left in the deck, on a netlist that
       lacks a cell, and on a command bench of signoff/semper_cycle.toml that leaves a drawn cell out
       of its cell list. ripple and ripple_10mhz in the CI run, on the drawn cells.
   * - A sixteen-level run in slow mode stopped at 153.1 us with "timestep too small" at ss_hot and
       ff_hot. vin stepped exactly on a clock edge.
     - serious
     - The fixture's input steps lie a quarter clock after an edge (also in convert_ends).
     - ``make convert-slow``: sixteen right codes in slow mode at ss_hot (0.4775 LSB) and ff_hot
       (0.495 LSB) on the extracted core with the schematic comparators and bias bank, 272.6 us each,
       20 minutes of one core each (doc/corners.md).
   * - model_agreement sat at its limit: the model read one code higher on 4, 1, 3 and 3 of the
       sixteen levels at tt, ss_cold, ss_hot and ff_hot, and never lower.
     - minor
     - The doubler bench feeds pair A from vin, as only period 1 does. Read back from the extracted
       converter's stored residues at tt (CI run), the first doubling has 1.31 mV of offset and pair A's
       later doublings -0.58 mV, like pair B (-0.59 mV), against intercepts of 1.37 and -0.54 mV. The model
       takes an offset of its own for the first doubling. In fast mode it takes all three from the
       converter run; in slow mode pair A's intercept stands for the first doubling and pair B's for
       the later ones.
     - The model bench prints the codes that differ and the mean difference, with the converter's
       offsets and with the intercepts. CI run, fast mode: 1, 0, 1 and 0 codes differ at tt, ss_cold,
       ss_hot and ff_hot (model one code high), against 4, 1, 3 and 3 with the intercepts. tests/test_model.py checks the first-doubling offset against a written-out
       conversion, and tests/test_model_figures.py the read-back on synthetic residues.
   * - The residue offset exceeded its 15 mV share of the threshold budget (18.95 mV at 3 sigma), with
       no attempt recorded.
     - minor
     - ``make offset-sources`` splits the OTA's input-referred offset by device: 1.62 mV from the pair
       and 2.35 mV from the nMOS mirror (W 6 L 1.5), 2.86 mV sigma in all, half the residue offset's
       sigma. The mirror at W 12 L 3 would bring the residue offset to about 13.8 mV, but widens the
       drawn core to 15,370 um2 against 15,000 um2 (doc/failures.md).
     - ``make offset-run`` on the drawn cells: 19.39 mV at 3 sigma. The row stays in signoff/pending
       with one attempt recorded.
   * - The model's ENOB carried no noise.
     - minor
     - The sine takes the noise row's input-referred estimate as a seeded Gaussian on each sample.
     - The model bench prints enob_bits and enob_noise_bits (7.976 and 7.945 bits at tt, fast, CI run). tests/test_model.py: 1 LSB rms of noise gives 5.85 to 6.45 bits, and the same
       seed repeats the figure.
   * - No power figure held the controller, which draws nothing in d_cosim. report_power on the
       landed flow gave 113 uW at tt, and slow mode's flops all took the 32 MHz clock, so the channel
       came to about 160 uW against 150 uW in slow mode.
     - serious
     - The tick-only flops take a gated clock (one sky130_fd_sc_hd__dlclkp_1, enabled by the tick). The
       clock tree is built of clkbuf_2 with no insertion-delay matching, because the stock tree of
       clkbuf_16 with delay buffers on the free branch drew 60 uW in slow mode alone. The flow bench
       reads a VCD of the routed netlist in each mode into OpenSTA and prints the power at tt.
     - controller_power_fast and controller_power_slow (120 and 40 uW) on the flow bench. Outputs of
       the gated controller matched the earlier one at every clock edge over 6,000,410 comparisons.
   * - The model's comparator and residue offset spreads were typed in from runs of the schematic
       comparator and the landed OTA.
     - minor
     - Both are taken again from the 30-sample runs on the drawn cells and named beside the constants.
     - benches/model.py names the runs; the README says which model figures rest on them.
   * - The bias bank's fast-to-slow ratio could not hold 3 % at 3 sigma as sized (finding 25). The
       planned W 4 L 4 unit missed too, because gm/I is 16.3 /V at 1.25 uA, not 12 /V.
     - serious
     - The unit is W 2 L 10, the group seven such units and the ibias diode eight, drawn interleaved
       about the diode in two rows with dummies (layout/bias_bank.tcl).
     - bias_ratio row of signoff/bias_bank.toml, 30 samples at tt on the drawn cell. On the schematic:
       3 sigma of about 10 % as first sized, -5.15 to +4.52 % at W 4 L 4, -2.47 to +2.17 % at W 2 L 10.

Review of the power-down and calibration plan
---------------------------------------------

These cases come from a reading of the plan for the two new pins, en and cal, worked through by hand
against the controller's sequence and the bias bank's start-up.

.. list-table::
   :header-rows: 1
   :widths: 28 8 30 34

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With cal high as en rises, the first conversion would calibrate while vbp (about 10.6 pF of gate
       pulled by 10 uA) is still coming up, and the register would take about 23 codes.
     - serious
     - cal is taken at a conversion's start like mode and held pending until a conversion that would
       itself present a valid code, never the first after reset or en, nor one in which mode changes.
     - tb/controller_tb.sv holds cal high across the release of rst_n, across en rising and across a
       mode change (controller_bench). The wake bench holds cal high across its second wake-up, and the
       first valid code after it matches the steady, calibrated code (wake_calibration at tt, ss_cold
       and ff_hot).
   * - Held in its reset state, the controller would clear the offset register on every power-down.
     - serious
     - Only rst_n clears the register and the pending request. en parks the sequencer and clears code
       and valid through the synchronizer.
     - The wake bench compares the first valid code after en with the steady, calibrated code at the same
       input (wake_code). The planted fault tests/faults/offset_cleared_by_en.patch clears the register
       with en, and the controller bench catches it.
   * - The controller's clock power was in no figure, and with a running 32 MHz clock it would be about
       45 times the powered-down budget.
     - serious
     - The controller gates its own clock off while en is low, so no register is clocked while it is
       parked, and the tick-only and conversion-end registers take gated clocks. The flow bench reads a
       VCD of each mode and of power-down into report_power.
     - controller_power_fast, controller_power_slow, controller_down_tt and controller_down_ff on the
       flow bench; power_down_tt and power_down_ff_hot on the wake bench for the analog part.
   * - An asynchronous clear from en would drop the nine output flops at different times, so a receiver
       could take valid high with a half-cleared code.
     - minor
     - en reaches the controller only through the two-flop synchronizer, so code and valid clear on a
       clock edge. The bias bank's enable rises with en and falls half a clock after the core is parked.
     - tb/controller_tb.sv drops en in every period and next to a clock edge and checks that code and
       valid move only on clock edges; tb/reset_tb.sv holds en low at eleven release offsets in both
       modes (controller_reset).
   * - With every switch open while powered down, the OTA's output fell as its bias went and pulled the
       summing node 0.43 V below vmid through the whole power-down and for 118.5 ns of the first
       conversion after en (wake bench, tt, extracted cells, first run).
     - serious
     - The controller parks the core on vmid (rst, a_top, a_fb, a_out, a_m, b_top, b_fb, b_out and b_m
       closed) in reset, while powered down and through the first conversion after either, which
       presents no code anyway.
     - wake_sum_forward at tt, ss_cold and ff_hot: no time more than 0.3 V below vmid, at most 41 mV in
       the first conversion after each wake-up (wake bench, extracted cells).
   * - The switch drivers' standard-Vt pMOS leaked about 2 uA a switch at ff_hot, 41.8 uA for the
       powered-down converter against 8 uA (first wake run).
     - serious
     - High-Vt pMOS of the same size in the drivers of every switch cell, so the drawn core keeps its
       geometry.
     - power_down_ff_hot: 2.53 uA; power_down_tt: 0.006 uA (wake bench, extracted cells).
   * - Three bottom plates floated through the park, leaked at 125 C, and cost slow mode's first
       doubling after reset 0.56 %.
     - serious
     - The park closes a_fb, b_fb, b_out and b_m too.
     - park_doubling, ff_hot at 1.98 and 1.62 V.
