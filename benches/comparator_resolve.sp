comparator decision time for a 1 mV overdrive

.param level=0.7
.param sign=1
.param tick=31.25n

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vload load_supply 0 {vdd}

* INPUTS
* The first strobe is driven the other way, so that the second one must flip the SR latch.
vinp inp_source 0 pwl(0 {level-sign*0.02} {5*tick} {level-sign*0.02} {5*tick+1n} {level+sign*0.001})
rinp inp_source inp 1k
vinn inn_source 0 {level}
rinn inn_source inn 1k

* COMPARATOR
vclock clock_source 0 pulse(0 {vdd} {tick} 1n 1n {tick-1n} {8*tick})
rclock clock_source clk 50
xdut inp inn clk outp outn vdd 0 comparator

* OUTPUT LOADS
.subckt load_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0
xn out in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
.ends
xload_p outp load_p load_supply 0 load_inverter
xload_n outn load_n load_supply 0 load_inverter

.save v(supply) v(clk) v(outp) v(outn) i(vsupply)

.control
compose levels values 0.6125 0.7875 0.7
let worst = 0
let case = 0
repeat 6
  let level = levels[floor(case/2)]
  let sign = 1 - 2*(case - 2*floor(case/2))
  alterparam level = $&level
  alterparam sign = $&sign
  reset
  tran 0.01n 345n
  let half = v(supply)[0]/2
  if sign gt 0
    meas tran delay trig v(clk) val=$&half rise=1 td=270n targ v(outp) val=$&half rise=1 td=270n
  else
    meas tran delay trig v(clk) val=$&half rise=1 td=270n targ v(outn) val=$&half rise=1 td=270n
  end
  let delay_ns = delay*1e9
  if level lt 0.65
    set name = vqn
  else
    if level gt 0.75
      set name = vqp
    else
      set name = vmid
    end
  end
  if sign gt 0
    set direction = above
  else
    set direction = below
  end
  echo "delay_{$name}_{$direction}_ns = $&delay_ns"
  if delay_ns gt worst
    let worst = delay_ns
  end
  let case = case + 1
end
echo "worst_ns = $&worst"

* SUPPLY CHARGE
* The window holds the last strobe and the precharge after it; the output loads have their own supply.
meas tran strobe_charge integ i(vsupply) from=270n to=345n
meas tran reset_current avg i(vsupply) from=200n to=270n
let charge_fc = -strobe_charge*1e15
let leakage_na = -reset_current*1e9
echo "charge_fc = $&charge_fc"
echo "leakage_na = $&leakage_na"
.endc
