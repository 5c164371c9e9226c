semper-cycle supply power over two valid conversions

.param fast=1
.include ../spice/semper_cycle.spice
.include converter_fixture.spice

* SUPPLY
vdd_src vdd_s 0 {vdd}
rdd vdd_s vdd 1

* The first conversion after reset gives no code, so the average runs over the next two. The power
* measure takes in valid_codes so that it fails when the converter gives no code.
.param tfrom={tstart+first_edge*tclk+tconv} tto={tstart+first_edge*tclk+3*tconv}
.tran 1n {tto+100n}
.save v(valid) i(vdd_src)
.meas tran valid_codes trig at={tfrom} targ v(valid) val=0.8 rise=2
.meas tran supply_current avg i(vdd_src) from={tfrom} to={tto}
.meas tran supply_uw param='-supply_current*vdd*1e6+0*valid_codes'
.end
