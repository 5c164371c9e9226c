semper-cycle comparator kick on sig and vout, three conversions in fast mode

.param fast=1
.include ../spice/semper_cycle.spice
.include converter_fixture.spice

* SUPPLY
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 1

.save v(xdut.sig) v(xdut.vout) v(xdut.strobe) v(vin)

.control
tran 1n 6.6u
let tick = 31.25n

* TICK 0 AND TICK 6 OF EVERY PERIOD
* The first conversion after reset is left out. The strobe rises at tick 7, and the window after it holds
* tick 0 of the next period, where sig floats and the comparators reset. The quarter tick that ends 1 ns
* before tick 6, ahead of the top-plate switch, shows whether vout still moves when it is sampled.
let sig_peak = 0
let movement = 0
let k = 9
while k <= 24
  meas tran strobe_at when v(xdut.strobe)=0.9 rise=$&k
  let sample_at = strobe_at - tick - 1n
  let before = sample_at - tick / 4
  let zero_from = strobe_at + tick
  let zero_to = strobe_at + 2 * tick
  meas tran peak max v(xdut.sig) from=$&zero_from to=$&zero_to
  meas tran late find v(xdut.vout) at=$&sample_at
  meas tran early find v(xdut.vout) at=$&before
  let step = abs(late - early)
  if peak gt sig_peak
    let sig_peak = peak
  end
  if step gt movement
    let movement = step
  end
  let k = k + 1
end
let movement_uv = 1e6 * movement
echo "sig_peak_v = $&sig_peak"
echo "vout_last_quarter_tick_uv = $&movement_uv"
.endc
.end
