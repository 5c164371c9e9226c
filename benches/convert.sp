semper-cycle sixteen levels in fast mode

.param fast=1
.include ../spice/semper_cycle.spice
.include converter_fixture.spice

* SUPPLY
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 1

* The step may grow to 4 ns between edges under the simulator's error control. The default cap of 1 ns
* took 25 % longer for the same codes (tt, drawn cells).
.control
tran 1n 34.2u 0 4n
let k = 1
while k <= 16
  meas tran code$&k find v(code) when v(valid)=0.8 fall=$&k
  let k = k + 1
end
.endc
.end
