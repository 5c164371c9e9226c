* First slow-mode doubling after the park that follows reset, one input side a run

.param fast=0
.param tclk=31.25n tstart=10n
* The bench sets side to 1 or -1 ahead of this text.
.param swing=0.15
.param trelease=100n

* The default reltol of 1e-3 bends a doubling by several tenths of a millivolt. 1e-4 gave the gain
* error of 1e-5 within 0.001 % at ff_hot and 1.62 V, in 17 % less time.
.option reltol=1e-4
* No device bypass (signoff's options), which moved this gain error by 0.008 % and undoes the tight reltol.
.options bypass=0

* SUPPLY
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 1

* REFERENCES
vmid_src vmid_s 0 0.7
rmid vmid_s vmid 50
vrefp_src vrefp_s 0 1.05
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.35
rrefn vrefn_s vrefn 50

* THRESHOLDS
* vqp at the supply and vqn at ground hold every decision in the middle band, so the amplifying pair
* takes d = 0, as in the doubler bench.
vqp_src vqp_s 0 {vdd}
rqp vqp_s vqp 1k
vqn_src vqn_s 0 0
rqn vqn_s vqn 1k

* CLOCK, RESET AND PINS
vclk_src clk_s 0 pulse(0 {vdd} {tstart} 0.3n 0.3n {tclk/2-0.3n} {tclk})
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 {trelease} 0 {trelease+0.3n} {vdd})
rrst rst_s rst_n 50
ven_src en_s 0 {vdd}
ren en_s en 50
vcal_src cal_s 0 0
rcal cal_s cal 50
vmode_src mode_s 0 {vdd*fast}
rmode mode_s mode 50
ibias_src vdd ibias 10u

* INPUT
vin_src vin_s 0 {0.7+side*swing}
rin vin_s vin 1k

* CONVERTER
xdut vin vmid vrefp vrefn vqp vqn ibias clk rst_n en mode cal
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 semper_cycle

* The park ends at tick 0 of the first conversion after the parked one, where a_top first opens, about
* 16.1 us in. The run stops at tick 7 of its period 1.
.param tstop={trelease+(8+512+8*(8+7))*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam half={vdd/2}
.save v(xdut.vsample) v(xdut.vout) v(vmid) v(xdut.xcore.sum) v(xdut.ph_a_top) v(xdut.ph_b_top)

.control
* A step cap of 10 ns gave the gain error of a 4 ns cap within 0.0001 % in 10 % less time.
tran 1n $&tstop 0 10n

* INSTANTS
* a_top is closed through reset and the parked conversion. Its first fall after 1 us is tick 0 of the
* conversion, and its second tick 6 of period 0, where pair A's top plates open on the input. b_top falls
* at the same tick 0, then at tick 6 of period 1, where pair A's doubled output is sampled.
meas tran opened when v(xdut.ph_a_top)=$&half fall=1 td=1u
meas tran sampled_at when v(xdut.ph_a_top)=$&half fall=2 td=1u
meas tran doubled_at when v(xdut.ph_b_top)=$&half fall=2 td=1u
let sample_ticks = (sampled_at - opened) / (8 * tclk)
let double_ticks = (doubled_at - opened) / (8 * tclk)
echo "sample_ticks = $&sample_ticks"
echo "double_ticks = $&double_ticks"

* LEVELS
let input_diff = v(xdut.vsample) - v(vmid)
let output_diff = v(xdut.vout) - v(vmid)
meas tran input_v find input_diff at=$&sampled_at
meas tran output_v find output_diff at=$&doubled_at

* SUMMING NODE IN PERIOD 1
let period_from = opened + 8 * 8 * tclk
meas tran sum_min_v min v(xdut.xcore.sum) from=$&period_from to=$&doubled_at
.endc
