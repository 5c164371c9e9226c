core settling, stored sample and summing-node range in fast mode

.param fast=1
.param tick={fast > 0.5 ? 31.25n : 250n}
.param high={vdd}
.csparam tick={tick}

* The default reltol of 1e-3 hides errors of a few tenths of a millivolt.
.option reltol=1e-5
* Device bypass (signoff's options) moved the step error at ss_hot from 0.0165 to 0.0222 %.
.options bypass=0

.include ../spice/core.spice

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

* INPUT
* 0.875 V for the settling frame (ticks 0 to 24), then one conversion at each end of the range
vin_source in_source 0 pwl(0 0.875 {24*tick} 0.875 {24*tick+1n} 0.350 {88*tick} 0.350 {88*tick+1n} 1.050)
rin in_source vin 1k

* SWITCH CONTROLS
* Ticks 0 to 24 hold pair A in amplify and the bottom plates of pair B on vout through period 2, so no switch
* disturbs vout after tick 14 and tick 22 shows where tick 14 settles to.
* From tick 24 two conversions follow the phase table, with every digit n at 0.35 V and p at 1.05 V.
vrst rst_source 0 pwl(0 0 {1*tick} 0 {1*tick+1n} {high} {8*tick} {high} {8*tick+1n} 0
+ {25*tick} 0 {25*tick+1n} {high} {32*tick} {high} {32*tick+1n} 0 {89*tick} 0 {89*tick+1n} {high} {96*tick} {high} {96*tick+1n} 0)
rrst rst_source rst 50
va_top a_top_source 0 pwl(0 0 {1*tick} 0 {1*tick+1n} {high} {6*tick} {high} {6*tick+1n} 0
+ {25*tick} 0 {25*tick+1n} {high} {30*tick} {high} {30*tick+1n} 0 {41*tick} 0 {41*tick+1n} {high} {46*tick} {high} {46*tick+1n} 0
+ {57*tick} 0 {57*tick+1n} {high} {62*tick} {high} {62*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {78*tick} {high} {78*tick+1n} 0
+ {89*tick} 0 {89*tick+1n} {high} {94*tick} {high} {94*tick+1n} 0 {105*tick} 0 {105*tick+1n} {high} {110*tick} {high} {110*tick+1n} 0
+ {121*tick} 0 {121*tick+1n} {high} {126*tick} {high} {126*tick+1n} 0 {137*tick} 0 {137*tick+1n} {high} {142*tick} {high} {142*tick+1n} 0)
ra_top a_top_source a_top 50
va_sum a_sum_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0 {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0 {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0
+ {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0
+ {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0 {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
ra_sum a_sum_source a_sum 50
va_fb a_fb_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0 {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0
+ {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0 {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0
+ {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0
+ {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0 {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0
+ {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0 {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
ra_fb a_fb_source a_fb 50
va_out a_out_source 0 pwl(0 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0
+ {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0 {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0
+ {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0)
ra_out a_out_source a_out 50
va_in a_in_source 0 pwl(0 0 {1*tick} 0 {1*tick+1n} {high} {8*tick} {high} {8*tick+1n} 0
+ {25*tick} 0 {25*tick+1n} {high} {32*tick} {high} {32*tick+1n} 0 {89*tick} 0 {89*tick+1n} {high} {96*tick} {high} {96*tick+1n} 0)
ra_in a_in_source a_in 50
va_p a_p_source 0 pwl(0 0 {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0
+ {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0 {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0
+ {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
ra_p a_p_source a_p 50
va_m a_m_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0)
ra_m a_m_source a_m 50
va_n a_n_source 0 pwl(0 0 {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0
+ {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0 {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0
+ {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0)
ra_n a_n_source a_n 50
vb_top b_top_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {14*tick} {high} {14*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {38*tick} {high} {38*tick+1n} 0 {49*tick} 0 {49*tick+1n} {high} {54*tick} {high} {54*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {70*tick} {high} {70*tick+1n} 0 {81*tick} 0 {81*tick+1n} {high} {86*tick} {high} {86*tick+1n} 0
+ {97*tick} 0 {97*tick+1n} {high} {102*tick} {high} {102*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {118*tick} {high} {118*tick+1n} 0
+ {129*tick} 0 {129*tick+1n} {high} {134*tick} {high} {134*tick+1n} 0 {145*tick} 0 {145*tick+1n} {high} {150*tick} {high} {150*tick+1n} 0)
rb_top b_top_source b_top 50
vb_sum b_sum_source 0 pwl(0 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0
+ {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0 {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0
+ {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0)
rb_sum b_sum_source b_sum 50
vb_fb b_fb_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0 {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0
+ {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0 {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0
+ {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0
+ {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0 {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0
+ {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0 {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
rb_fb b_fb_source b_fb 50
vb_out b_out_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0 {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0 {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0
+ {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0
+ {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0 {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
rb_out b_out_source b_out 50
vb_p b_p_source 0 pwl(0 0 {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0
+ {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0 {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0)
rb_p b_p_source b_p 50
vb_n b_n_source 0 pwl(0 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0)
rb_n b_n_source b_n 50
vcmp_in cmp_in_source 0 pwl(0 0 {1*tick} 0 {1*tick+1n} {high} {8*tick} {high} {8*tick+1n} 0
+ {25*tick} 0 {25*tick+1n} {high} {32*tick} {high} {32*tick+1n} 0 {89*tick} 0 {89*tick+1n} {high} {96*tick} {high} {96*tick+1n} 0)
rcmp_in cmp_in_source cmp_in 50
vcmp_out cmp_out_source 0 pwl(0 0 {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0 {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0
+ {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0 {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0
+ {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0
+ {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0 {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0
+ {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0 {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
rcmp_out cmp_out_source cmp_out 50
vthr_q thr_q_source 0 pwl(0 0 {1*tick} 0 {1*tick+1n} {high} {8*tick} {high} {8*tick+1n} 0
+ {9*tick} 0 {9*tick+1n} {high} {24*tick} {high} {24*tick+1n} 0 {25*tick} 0 {25*tick+1n} {high} {32*tick} {high} {32*tick+1n} 0
+ {33*tick} 0 {33*tick+1n} {high} {40*tick} {high} {40*tick+1n} 0 {41*tick} 0 {41*tick+1n} {high} {48*tick} {high} {48*tick+1n} 0
+ {49*tick} 0 {49*tick+1n} {high} {56*tick} {high} {56*tick+1n} 0 {57*tick} 0 {57*tick+1n} {high} {64*tick} {high} {64*tick+1n} 0
+ {65*tick} 0 {65*tick+1n} {high} {72*tick} {high} {72*tick+1n} 0 {73*tick} 0 {73*tick+1n} {high} {80*tick} {high} {80*tick+1n} 0
+ {89*tick} 0 {89*tick+1n} {high} {96*tick} {high} {96*tick+1n} 0 {97*tick} 0 {97*tick+1n} {high} {104*tick} {high} {104*tick+1n} 0
+ {105*tick} 0 {105*tick+1n} {high} {112*tick} {high} {112*tick+1n} 0 {113*tick} 0 {113*tick+1n} {high} {120*tick} {high} {120*tick+1n} 0
+ {121*tick} 0 {121*tick+1n} {high} {128*tick} {high} {128*tick+1n} 0 {129*tick} 0 {129*tick+1n} {high} {136*tick} {high} {136*tick+1n} 0
+ {137*tick} 0 {137*tick+1n} {high} {144*tick} {high} {144*tick+1n} 0)
rthr_q thr_q_source thr_q 50
vthr_mid thr_mid_source 0 pwl(0 0 {81*tick} 0 {81*tick+1n} {high} {88*tick} {high} {88*tick+1n} 0
+ {145*tick} 0 {145*tick+1n} {high} {152*tick} {high} {152*tick+1n} 0)
rthr_mid thr_mid_source thr_mid 50

vlow low_source 0 0
rb_m low_source b_m 50

* CORE AND COMPARATOR LOAD
xcore vin vmid vrefp vrefn vqn vout sig thr vbp vbn fast rst a_top a_sum a_fb a_out a_in a_p a_m a_n
+ b_top b_sum b_fb b_out b_p b_m b_n cmp_in cmp_out thr_q thr_mid vdd 0 core

vclk clk_source 0 0
rclk clk_source clk 50
xhigh sig vqp clk high_p high_n vdd 0 comparator
xlow sig thr clk low_p low_n vdd 0 comparator

.save v(vout) v(vmid) v(xcore.sum) v(xcore.tb) v(xcore.c1b) v(xcore.c2b)

.control
let step = tick / 125
let stop = 152 * tick
tran $&step $&stop
linearize v(vout) v(vmid) v(xcore.sum) v(xcore.tb) v(xcore.c1b) v(xcore.c2b)

* STEP SETTLING
let settled = v(vout)[22 * 125]
let early = v(vout)[14 * 125]
let residue = settled - v(vmid)[22 * 125]
let step_error = 100 * abs(early - settled) / abs(residue)
echo "step_error_pct = $&step_error"

* HOLD DRIFT
* Junction leakage of the switches on the summing node moves the held output at a steady rate. The drift is
* read over ticks 16 to 22, after settling, and the step error is printed again with that line taken off.
let drift = (settled - v(vout)[16 * 125]) / 6
let drift_uv = 1e6 * drift
let drift_free = 100 * abs(early - (settled - 8 * drift)) / abs(residue)
echo "hold_drift_uv_per_tick = $&drift_uv"
echo "step_error_drift_free_pct = $&drift_free"

* STORED SAMPLE
let stored = (v(xcore.c1b)[14 * 125] + v(xcore.c2b)[14 * 125]) / 2 - v(xcore.tb)[14 * 125]
let target = v(vout)[14 * 125] - v(vmid)[14 * 125]
let sample_error = 1000 * (stored - target)
echo "sample_error_mv = $&sample_error"

* SUMMING NODE RANGE
let conversions = v(xcore.sum)[24 * 125, 152 * 125]
let sum_min = vecmin(conversions)
let sum_max = vecmax(conversions)
echo "sum_min_v = $&sum_min"
echo "sum_max_v = $&sum_max"
.endc
.end
