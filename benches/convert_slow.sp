semper-cycle sixteen levels in slow mode

.param fast=0
.include ../spice/semper_cycle.spice
.include converter_fixture.spice

* SUPPLY
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 1

* Seventeen conversions of 16 us; the last valid code falls as the eighteenth starts at about 272.1 us.
.control
tran 1n 272.6u 0 4n
let k = 1
while k <= 16
  meas tran code$&k find v(code) when v(valid)=0.8 fall=$&k
  let k = k + 1
end
.endc
.end
