OTA in unity feedback through the reset switch, period 0
.param fast=1
.param tick={fast > 0.5 ? 31.25n : 250n}
.param close=1n
.csparam tick={tick}
.csparam close={close}

* The default reltol of 1e-3 hides errors of a few tens of microvolts.
.option reltol=1e-5
* Under signoff's options (KLU and device bypass) these microvolt errors grew up to threefold, and at
* three of eight points the loop-gain runs found an operating point, after gmin stepping, with no 0 dB
* crossing. The bench keeps ngspice's sparse solver and full device evaluation.
.options sparse bypass=0

* PERIOD 0 STATE
* rst closed, pair A sampling vin with its top plates on vmid, pair B idle,
* the comparators on vin through cmp_in and in reset.
.subckt period0 out sum inn rst fast vdd
vmid_source mid_source 0 0.7
rmid mid_source vmid 50
vrefp_source refp_source 0 1.05
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.35
rrefn refn_source vrefn 50
vqp_source qp_source 0 0.7875
rqp qp_source vqp 1k
vqn_source qn_source 0 0.6125
rqn qn_source vqn 1k
vin_source in_source 0 0.7
rin in_source vin 1k
von_source on_source 0 {vdd}
ron on_source on 50
roff off 0 50
ibias vdd ibias 10u

xbias ibias fast vdd vbp vbn vdd 0 bias_bank
xamplifier inn vmid out vbp vbn fast vdd 0 ota
xrst out sum vmid rst vdd 0 tswitch

xcaps ta c1a c2a tb c1b c2b 0 cap_array
xa_top ta vmid on vdd 0 vmid nswitch
xa_sum ta sum off vdd 0 vmid nswitch
xa_fb c1a out off vdd 0 tgate
xa_out c2a out off vdd 0 tgate
xa_in1 c1a vin on vdd 0 tgate
xa_in2 c2a vin on vdd 0 tgate
xa_p c2a vrefp off vdd 0 tgate
xa_m c2a vmid off vdd 0 tgate
xa_n c2a vrefn off vdd 0 tgate
xb_top tb vmid off vdd 0 vmid nswitch
xb_sum tb sum off vdd 0 vmid nswitch
xb_fb c1b out off vdd 0 tgate
xb_out c2b out off vdd 0 tgate
xb_p c2b vrefp off vdd 0 tgate
xb_m c2b vmid off vdd 0 tgate
xb_n c2b vrefn off vdd 0 tgate

xcmp_in vin sig on vdd 0 tgate
xcmp_out out sig off vdd 0 tgate
xthr_q vqn thr on vdd 0 tgate
xthr_mid vmid thr off vdd 0 tgate
xhigh sig vqp off high_p high_n vdd 0 comparator
xlow sig thr off low_p low_n vdd 0 comparator

cw_sum sum 0 20f
cw_ta ta 0 15f
cw_tb tb 0 15f
cw_c1a c1a 0 10f
cw_c2a c2a 0 15f
cw_c1b c1b 0 10f
cw_c2b c2b 0 15f
cw_out out 0 30f
cw_sig sig 0 20f
cw_thr thr 0 10f
.ends period0

* SUPPLIES AND MODE
vfast_source fast_source 0 {vdd*fast}
rfast fast_source fast 50
vsupply_loop supply_loop 0 {vdd}
rsupply_loop supply_loop vdd_loop 1
vsupply_fall supply_fall 0 {vdd}
rsupply_fall supply_fall vdd_fall 1
vsupply_rise supply_rise 0 {vdd}
rsupply_rise supply_rise vdd_rise 1

* LOOP GAIN
* rst is closed throughout. A series source and a shunt current source at
* the OTA gate keep the summing node's whole load (Tian's double injection).
vrst_loop rst_loop_source 0 {vdd}
rrst_loop rst_loop_source rst_loop 50
xloop out_loop sum_loop inn_loop rst_loop fast vdd_loop period0
vprobe inn_loop sum_loop dc 0 ac 1
iprobe 0 inn_loop dc 0 ac 0

* STEPS FROM BOTH ENDS OF THE RANGE
* The output starts at 1.05 V or 0.35 V and the summing node at vmid, as
* after tick 0 with the OTA open, and rst closes at the start of tick 1.
vrst_step rst_step_source 0 pwl(0 0 {close} 0 {close+1n} {vdd})
rrst_step rst_step_source rst_step 50
xfall out_fall sum_fall sum_fall rst_step fast vdd_fall period0
xrise out_rise sum_rise sum_rise rst_step fast vdd_rise period0
.ic v(out_fall)=1.05 v(sum_fall)=0.7 v(out_rise)=0.35 v(sum_rise)=0.7

.control
save out_loop inn_loop vprobe#branch out_fall out_rise

* SETTLING AT TICK 6
let step = tick / 125
let tick6 = close + 5 * tick
let stop = close + 40 * tick
tran $&step $&stop
meas tran fall_tick6 find v(out_fall) at=$&tick6
meas tran fall_final find v(out_fall) at=$&stop
meas tran fall_lowest min v(out_fall) from=$&close to=$&stop
meas tran rise_tick6 find v(out_rise) at=$&tick6
meas tran rise_final find v(out_rise) at=$&stop
meas tran rise_highest max v(out_rise) from=$&close to=$&stop
let fall_step = 1.05 - fall_final
let rise_step = rise_final - 0.35
let fall_error = 100 * abs(fall_tick6 - fall_final) / fall_step
let rise_error = 100 * abs(rise_tick6 - rise_final) / rise_step
let fall_overshoot = 100 * (fall_final - fall_lowest) / fall_step
let rise_overshoot = 100 * (rise_highest - rise_final) / rise_step
let step_error_pct = fall_error
if rise_error > fall_error
  let step_error_pct = rise_error
end
let overshoot_pct = fall_overshoot
if rise_overshoot > fall_overshoot
  let overshoot_pct = rise_overshoot
end
echo "step_error_pct = $&step_error_pct"
echo "overshoot_pct = $&overshoot_pct"

* VOLTAGE INJECTION
ac dec 40 1k 10G
let forward_v = v(inn_loop)
let forward_i = i(vprobe)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10G
let loop = -1/(1 - 1/(2*(ac1.forward_i*v(inn_loop) - ac1.forward_v*i(vprobe)) + ac1.forward_v + i(vprobe)))

* MARGIN AT EVERY CROSSING
* The light load can make the loop cross 0 dB more than once, so the least
* margin over all crossings is printed.
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let points = length(loop_db)
let crossings = 0
let phase_margin_deg = 360
let crossover_mhz = 0
let k = 0
while k < points - 1
  let here = loop_db[k]
  let next = loop_db[k + 1]
  if here * next <= 0 and here <> next
    let fraction = here / (here - next)
    let margin = 180 + loop_phase[k] + fraction * (loop_phase[k + 1] - loop_phase[k])
    let crossings = crossings + 1
    if margin < phase_margin_deg
      let phase_margin_deg = margin
      let crossover_mhz = real(frequency[k] + fraction * (frequency[k + 1] - frequency[k])) / 1e6
    end
  end
  let k = k + 1
end
* A loop that never reaches 0 dB prints no margin, so its row fails.
echo "crossings = $&crossings"
if crossings > 0
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "crossover_mhz = $&crossover_mhz"
end
.endc
.end
