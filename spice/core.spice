.subckt core vin vmid vrefp vrefn vqn vout sig thr vbp vbn fast rst a_top a_sum a_fb a_out a_in a_p a_m a_n
+ b_top b_sum b_fb b_out b_p b_m b_n cmp_in cmp_out thr_q thr_mid vdd vss

* AMPLIFIER AND RESET
xamplifier sum vmid vout vbp vbn fast vdd vss ota
xswitch_rst vout sum vmid rst vdd vss tswitch

* CAPACITOR ARRAY
xcapacitors ta c1a c2a tb c1b c2b vss cap_array

* PAIR A SWITCHES
xswitch_a_top ta vmid a_top vdd vss vmid nswitch
xswitch_a_sum ta sum a_sum vdd vss vmid nswitch
xswitch_a_fb c1a vout a_fb vdd vss tgate
xswitch_a_out c2a vout a_out vdd vss tgate
xswitch_a_in1 c1a vin a_in vdd vss tgate
xswitch_a_in2 c2a vin a_in vdd vss tgate
xswitch_a_p c2a vrefp a_p vdd vss tgate
xswitch_a_m c2a vmid a_m vdd vss tgate
xswitch_a_n c2a vrefn a_n vdd vss tgate

* PAIR B SWITCHES
xswitch_b_top tb vmid b_top vdd vss vmid nswitch
xswitch_b_sum tb sum b_sum vdd vss vmid nswitch
xswitch_b_fb c1b vout b_fb vdd vss tgate
xswitch_b_out c2b vout b_out vdd vss tgate
xswitch_b_p c2b vrefp b_p vdd vss tgate
xswitch_b_m c2b vmid b_m vdd vss tgate
xswitch_b_n c2b vrefn b_n vdd vss tgate

* COMPARATOR MUXES
xswitch_cmp_in vin sig cmp_in vdd vss tgate
xswitch_cmp_out vout sig cmp_out vdd vss tgate
xswitch_thr_q vqn thr thr_q vdd vss tgate
xswitch_thr_mid vmid thr thr_mid vdd vss tgate

.ends core
