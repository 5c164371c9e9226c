core doubling gain, pair A from vin and pair B from pair A

.param fast=1
.param tick={fast > 0.5 ? 31.25n : 250n}
.param frame={24*tick}
.param high={vdd}
.csparam tick={tick}
.csparam frame={frame}

* The default reltol of 1e-3 bends the fit by several tenths of a millivolt.
.option reltol=1e-5
* No device bypass (signoff's options), which moved the fitted gain by 0.001 % and undoes the tight reltol.
.options bypass=0

.include ../spice/core.spice
* The bias bank and comparators around the core. Where a configuration lists them as cells, its own
* netlists take their place.
.include ../build/core/surroundings.spice

* SUPPLY, MODE AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vfast fast_source 0 {fast*vdd}
rfast fast_source fast 50
ibias vdd ibias 10u
xbias ibias fast vdd vbp vbn vdd 0 bias_bank

* LEVELS
vmid_source mid_source 0 0.700
rmid mid_source vmid 50
vrefp_source refp_source 0 1.050
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.350
rrefn refn_source vrefn 50
vqp_source qp_source 0 0.7875
rqp qp_source vqp 1k
vqn_source qn_source 0 0.6125
rqn qn_source vqn 1k

* INPUT STEPS
* One level a frame of three periods. The first frame holds vmid and is not fitted, because the core leaves
* the operating point with its summing node floating and the first doubling after it is 3 mV off. The four
* inner levels stay within Vref/4 of vmid, so pair B is fitted on them.
vin_source in_source 0 pwl(0 0.700
+ {1*frame} 0.700 {1*frame+1n} 0.525
+ {2*frame} 0.525 {2*frame+1n} 0.630
+ {3*frame} 0.630 {3*frame+1n} 0.665
+ {4*frame} 0.665 {4*frame+1n} 0.735
+ {5*frame} 0.735 {5*frame+1n} 0.770
+ {6*frame} 0.770 {6*frame+1n} 0.875)
rin in_source vin 1k

* SWITCH CONTROLS
* Each frame is period 0 (A samples vin), period 1 (A amplifies with d = 0, B samples vout) and period 2 (B amplifies with d = 0, A samples vout).
* A switch closed in two periods is driven by two pulse sources in series, so it opens at the tick 0 between them.
vrst rst_source 0 pulse(0 {high} {1*tick} 1n 1n {7*tick-1n} {frame})
rrst rst_source rst 50
va_in a_in_source 0 pulse(0 {high} {1*tick} 1n 1n {7*tick-1n} {frame})
ra_in a_in_source a_in 50
vcmp_in cmp_in_source 0 pulse(0 {high} {1*tick} 1n 1n {7*tick-1n} {frame})
rcmp_in cmp_in_source cmp_in 50
vthr_q thr_q_source 0 pulse(0 {high} {1*tick} 1n 1n {7*tick-1n} {8*tick})
rthr_q thr_q_source thr_q 50

va_top_period0 a_top_join 0 pulse(0 {high} {1*tick} 1n 1n {5*tick-1n} {frame})
va_top_period2 a_top_source a_top_join pulse(0 {high} {17*tick} 1n 1n {5*tick-1n} {frame})
ra_top a_top_source a_top 50
va_sum a_sum_source 0 pulse(0 {high} {9*tick} 1n 1n {7*tick-1n} {frame})
ra_sum a_sum_source a_sum 50
va_fb_period1 a_fb_join 0 pulse(0 {high} {9*tick} 1n 1n {7*tick-1n} {frame})
va_fb_period2 a_fb_source a_fb_join pulse(0 {high} {17*tick} 1n 1n {7*tick-1n} {frame})
ra_fb a_fb_source a_fb 50
va_out a_out_source 0 pulse(0 {high} {17*tick} 1n 1n {7*tick-1n} {frame})
ra_out a_out_source a_out 50
va_m a_m_source 0 pulse(0 {high} {9*tick} 1n 1n {7*tick-1n} {frame})
ra_m a_m_source a_m 50

vb_top b_top_source 0 pulse(0 {high} {9*tick} 1n 1n {5*tick-1n} {frame})
rb_top b_top_source b_top 50
vb_sum b_sum_source 0 pulse(0 {high} {17*tick} 1n 1n {7*tick-1n} {frame})
rb_sum b_sum_source b_sum 50
vb_fb_period1 b_fb_join 0 pulse(0 {high} {9*tick} 1n 1n {7*tick-1n} {frame})
vb_fb_period2 b_fb_source b_fb_join pulse(0 {high} {17*tick} 1n 1n {7*tick-1n} {frame})
rb_fb b_fb_source b_fb 50
vb_out b_out_source 0 pulse(0 {high} {9*tick} 1n 1n {7*tick-1n} {frame})
rb_out b_out_source b_out 50
vb_m b_m_source 0 pulse(0 {high} {17*tick} 1n 1n {7*tick-1n} {frame})
rb_m b_m_source b_m 50
vcmp_out_period1 cmp_out_join 0 pulse(0 {high} {9*tick} 1n 1n {7*tick-1n} {frame})
vcmp_out_period2 cmp_out_source cmp_out_join pulse(0 {high} {17*tick} 1n 1n {7*tick-1n} {frame})
rcmp_out cmp_out_source cmp_out 50

vlow low_source 0 0
ra_p low_source a_p 50
ra_n low_source a_n 50
rb_p low_source b_p 50
rb_n low_source b_n 50
rthr_mid low_source thr_mid 50

* CORE AND COMPARATOR LOAD
xcore vin vmid vrefp vrefn vqn vout sig thr vbp vbn fast rst a_top a_sum a_fb a_out a_in a_p a_m a_n
+ b_top b_sum b_fb b_out b_p b_m b_n cmp_in cmp_out thr_q thr_mid vdd 0 core

* The comparators stay in reset. Every figure is taken at tick 6, before a strobe would come.
vclk clk_source 0 0
rclk clk_source clk 50
xhigh sig vqp clk high_p high_n vdd 0 comparator
xlow sig thr clk low_p low_n vdd 0 comparator

.save v(vin) v(vout)

.control
* A step of a twenty-fifth of a tick moved the fitted gain by at most 0.002 % against a step five times finer
* (tt in fast mode, ff_hot in both modes), at about half the CPU.
let per_tick = 25
let step = tick / per_tick
let stop = 7 * frame
tran $&step $&stop
linearize v(vin) v(vout)

* SAMPLES AT TICK 6
* The linearized grid puts every tick on a point. ngspice runs in the run folder, which the post script reads as $SIGNOFF_DIR.
echo "# pair input output" > doubler_points.txt
let k = 1
while k < 7
  let start = k * 24 * per_tick
  let sample_in = v(vin)[start + 6 * per_tick]
  let output_a = v(vout)[start + 14 * per_tick]
  let output_b = v(vout)[start + 22 * per_tick]
  echo "A $&sample_in $&output_a" >> doubler_points.txt
  if abs(sample_in - 0.7) < 0.0875
    echo "B $&output_a $&output_b" >> doubler_points.txt
  end
  let k = k + 1
end
.endc
.end
