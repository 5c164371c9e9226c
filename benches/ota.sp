OTA loop gain in the amplify state of the doubler
.param fast=1

* SUPPLIES AND LEVELS
vsupply supply 0 {vdd}
rsupply supply vdd 1
vmid_source mid_source 0 0.7
rmid mid_source vmid 50
vfast_source fast_source 0 {vdd*fast}
rfast fast_source fast 50
von_source on_source 0 {vdd}
ron on_source on 50
roff off 0 50
ibias vdd ibias 10u

* DEVICE UNDER TEST
* The bank needs no start-up circuit: every branch is a mirror of ibias, so it
* has no zero-current state while ibias flows.
xbias ibias fast vbp vbn vdd 0 bias_bank
xdut inn vmid out vbp vbn fast vdd 0 ota

* DOUBLER, PAIR A AMPLIFIES, PAIR B SAMPLES
xcaps ta c1a c2a tb c1b c2b 0 cap_array
xa_sum ta sum on vdd 0 tgate
xa_fb c1a out on vdd 0 tgate
xa_m c2a vmid on vdd 0 tgate
xb_top tb vmid on vdd 0 tgate
xb_fb c1b out on vdd 0 tgate
xb_out c2b out on vdd 0 tgate
xcmp_out out sig on vdd 0 tgate
xrst out sum off vdd 0 tgate
xb_sum tb sum off vdd 0 tgate
xa_out c2a out off vdd 0 tgate
ccomparator sig 0 50f

* WIRES
cw_sum sum 0 20f
cw_ta ta 0 10f
cw_tb tb 0 10f
cw_out out 0 30f
cw_c1a c1a 0 5f
cw_c2a c2a 0 5f
cw_c1b c1b 0 5f
cw_c2b c2b 0 5f

* LOOP BREAK
* The OTA input follows the output only through a filter of 1e9 s, so the
* DC point holds the output near vmid while the loop is open at every
* frequency measured. The same node biases the summing node through 1 TOhm.
rhold out hold 1G
chold hold 0 1
einput inn injected hold 0 1
vinject injected 0 dc 0 ac 1 pwl(0 0 10n 0 11n -0.3 400n -0.3 401n 0.3)
rsum sum hold 1T

.control
save out sum inn fast
op

* SLEW FROM THE UPPER RAIL
* The injection step first drives the output to vdd, then down through 1.5 V
* and 0.5 V. Slow mode has an eighth of the slew, so only fast mode runs it.
if v(fast) > 0.5
  tran 0.1n 700n
  meas tran fall_start when v(out)=1.5 fall=1 from=400n
  meas tran fall_end when v(out)=0.5 fall=1 from=400n
  let slew_v_per_us = 1/(fall_end - fall_start)/1e6
  echo "slew_v_per_us = $&slew_v_per_us"
end

* OPEN LOOP GAIN AND MARGIN
ac dec 40 1 1G
let loop = -v(sum)/v(inn)
let loop_phase = ph(loop)*180/pi
meas ac gain_db find vdb(out) at=1
meas ac crossover when vdb(sum)=0 fall=1
meas ac phase_cross find loop_phase at=crossover
let phase_margin_deg = 180 + phase_cross
if phase_margin_deg > 180
  let phase_margin_deg = phase_margin_deg - 360
end
let crossover_mhz = crossover/1e6
echo "gain_db = $&gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
