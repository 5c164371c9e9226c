* Sixteen-level conversion fixture: references, clock, reset, mode and input, less the supply

.param tclk=31.25n tstart=10n
.param vrefm=0.35 lsb={2*vrefm/256}
.param level_step={0.9*vrefm/7.5}

* REFERENCES
vmid_src vmid_s 0 0.7
rmid vmid_s vmid 50
vrefp_src vrefp_s 0 1.05
rrefp vrefp_s vrefp 50
vrefn_src vrefn_s 0 0.35
rrefn vrefn_s vrefn 50
.param threshold_shift=0
vqp_src vqp_s 0 {0.7875+threshold_shift}
rqp vqp_s vqp 1k
vqn_src vqn_s 0 {0.6125+threshold_shift}
rqn vqn_s vqn 1k
ibias_src vdd ibias dc 10u

* CLOCK, RESET, MODE
vclk_src clk_s 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 25n 0 26n {vdd})
rrst rst_s rst_n 50
vmode_src mode_s 0 {vdd*fast}
rmode mode_s mode 50

* INPUT
* Conversion c converts level c - 1. The input moves in period 4 of the conversion before, while
* no switch connects it to the core. Reset is released through the controller's two-flop synchronizer,
* so in fast mode conversion c starts on clock edge 3 + 64 c.
* The steps lie a quarter clock after an edge. A step on an edge is a second breakpoint at the same
* instant, and late in a slow-mode run the two fall within the time resolution (timestep too small).
.param first_edge=3
.param tconv={64*tclk*(8-7*fast)} tmove={tstart+first_edge*tclk+tconv*0.5625+tclk/4}
vin_src vin_s 0 pwl(0 {0.7-7.5*level_step}
+ {tmove+1*tconv} {0.7-7.5*level_step} {tmove+1*tconv+1n} {0.7-6.5*level_step}
+ {tmove+2*tconv} {0.7-6.5*level_step} {tmove+2*tconv+1n} {0.7-5.5*level_step}
+ {tmove+3*tconv} {0.7-5.5*level_step} {tmove+3*tconv+1n} {0.7-4.5*level_step}
+ {tmove+4*tconv} {0.7-4.5*level_step} {tmove+4*tconv+1n} {0.7-3.5*level_step}
+ {tmove+5*tconv} {0.7-3.5*level_step} {tmove+5*tconv+1n} {0.7-2.5*level_step}
+ {tmove+6*tconv} {0.7-2.5*level_step} {tmove+6*tconv+1n} {0.7-1.5*level_step}
+ {tmove+7*tconv} {0.7-1.5*level_step} {tmove+7*tconv+1n} {0.7-0.5*level_step}
+ {tmove+8*tconv} {0.7-0.5*level_step} {tmove+8*tconv+1n} {0.7+0.5*level_step}
+ {tmove+9*tconv} {0.7+0.5*level_step} {tmove+9*tconv+1n} {0.7+1.5*level_step}
+ {tmove+10*tconv} {0.7+1.5*level_step} {tmove+10*tconv+1n} {0.7+2.5*level_step}
+ {tmove+11*tconv} {0.7+2.5*level_step} {tmove+11*tconv+1n} {0.7+3.5*level_step}
+ {tmove+12*tconv} {0.7+3.5*level_step} {tmove+12*tconv+1n} {0.7+4.5*level_step}
+ {tmove+13*tconv} {0.7+4.5*level_step} {tmove+13*tconv+1n} {0.7+5.5*level_step}
+ {tmove+14*tconv} {0.7+5.5*level_step} {tmove+14*tconv+1n} {0.7+6.5*level_step}
+ {tmove+15*tconv} {0.7+6.5*level_step} {tmove+15*tconv+1n} {0.7+7.5*level_step})
rin vin_s vin 1k

* CONVERTER
xdut vin vmid vrefp vrefn vqp vqn ibias clk rst_n mode
+ code7 code6 code5 code4 code3 code2 code1 code0 valid vdd 0 semper_cycle

* READOUT
* An unsigned sum of the code pins for the measures below; it loads nothing.
bcode code 0 v=(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)+128*v(code7))/{vdd}
.save v(valid) v(code)
