v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=inn}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=inp}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vbp}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=fast}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vss}
T {fast is left open: the nulling device follows the bank current, so no switch is needed} -400 -330 0 0 0.2 0.2 {}
T {INPUT PAIR AND TAIL} 0 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=M5 L=2 W=100 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -570 0 1 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {20 bank units in four 25 um fingers, 25 uA. Low vdsat keeps 50 mV at ss_cold, 1.605 V} 160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M1A L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -370 0 1 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 80 -400 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 120 -430 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -400 0 1 {name=l8 sig_type=std_logic lab=tail}
T {W 60 L 1.5 per side: L for 3 dB of gain, W for Vsg 0.75 V at ss_cold} 160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -200 0 0 {name=M2A L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -170 0 1 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 -200 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 120 -230 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -200 0 1 {name=l12 sig_type=std_logic lab=tail}
T {four instances per side for common centroid} 160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M1B L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -370 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 480 -400 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 520 -430 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -400 0 1 {name=l16 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M2B L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -170 0 1 {name=l17 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 480 -200 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 520 -230 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 -200 0 1 {name=l20 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -400 0 0 {name=M1C L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l21 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 -400 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 -430 0 1 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -400 0 1 {name=l24 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=M2C L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l25 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 880 -200 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 920 -230 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -200 0 1 {name=l28 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -400 0 0 {name=M1D L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -370 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1280 -400 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1320 -430 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 -400 0 1 {name=l32 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -200 0 0 {name=M2D L=1.5 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l33 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1280 -200 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1320 -230 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1320 -200 0 1 {name=l36 sig_type=std_logic lab=tail}
T {MIRROR LOAD} 0 -20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 100 0 0 {name=M3 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 80 100 0 0 {name=l38 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l40 sig_type=std_logic lab=vss}
T {same current density as M6 for zero systematic offset} 160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=M4 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l41 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 480 100 0 0 {name=l42 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 520 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {L 1.5 as M6, so both share one Vth} 560 80 0 0 0.2 0.2 {}
T {SECOND STAGE} 0 280 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M6 L=1.5 W=60 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l45 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 400 0 0 {name=l46 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 120 430 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l48 sig_type=std_logic lab=vss}
T {120 uA; L 1.5 keeps the Miller node light, W 60 for gain at 0.35 V out} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 600 0 0 {name=M7A L=2 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l49 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 80 600 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 570 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 600 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {24 bank units in four 30 um fingers, 30 uA each} 160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 800 0 0 {name=M8A L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 830 0 1 {name=l53 sig_type=std_logic lab=out}
C {lab_pin.sym} 80 800 0 0 {name=l54 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 120 770 0 1 {name=l55 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 120 800 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {raises the load resistance; gain holds up to 1.05 V out at 1.62 V} 160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=M7B L=2 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l57 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 480 600 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 570 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 800 0 0 {name=M8B L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 480 800 0 0 {name=l62 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 520 770 0 1 {name=l63 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 520 800 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=M7C L=2 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l65 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 880 600 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 570 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 600 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 800 0 0 {name=M8C L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 830 0 1 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 800 0 0 {name=l70 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 920 770 0 1 {name=l71 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 920 800 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 600 0 0 {name=M7D L=2 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 630 0 1 {name=l73 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1280 600 0 0 {name=l74 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 570 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=M8D L=1 W=120 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 830 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 800 0 0 {name=l78 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 1320 770 0 1 {name=l79 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1320 800 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {CASCODE BIAS} 0 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1100 0 0 {name=M9 L=4 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1130 0 1 {name=l81 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 80 1100 0 0 {name=l82 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 120 1070 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1100 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {Vsg about 0.25 V above the load, leaving 0.3 V on M7} 160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=M10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=l85 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 480 1100 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 1130 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1100 0 1 {name=l88 sig_type=std_logic lab=vss}
T {copy of the bank vbn diode, 2.5 uA fast} 560 1080 0 0 0.2 0.2 {}
T {COMPENSATION} 0 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1400 0 0 {name=M11 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1430 0 1 {name=l89 sig_type=std_logic lab=nulling_gate}
C {lab_pin.sym} 80 1400 0 0 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 1370 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1400 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {two bank units, 2.5 uA fast} 160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l93 sig_type=std_logic lab=nulling_gate}
C {lab_pin.sym} 480 1400 0 0 {name=l94 sig_type=std_logic lab=nulling_gate}
C {lab_pin.sym} 520 1430 0 1 {name=l95 sig_type=std_logic lab=replica}
C {lab_pin.sym} 520 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {sets the overdrive of M14} 560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1400 0 0 {name=M13 L=1.5 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l97 sig_type=std_logic lab=replica}
C {lab_pin.sym} 880 1400 0 0 {name=l98 sig_type=std_logic lab=replica}
C {lab_pin.sym} 920 1430 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {M6 current density, so replica sits at the stage1 level} 960 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1700 0 0 {name=M14 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l101 sig_type=std_logic lab=zero}
C {lab_pin.sym} 80 1700 0 0 {name=l102 sig_type=std_logic lab=nulling_gate}
C {lab_pin.sym} 120 1730 0 1 {name=l103 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 120 1700 0 1 {name=l104 sig_type=std_logic lab=vss}
T {triode, about 4 kOhm at tt, tracks 1/gm6 in both modes. A larger value lifts the loaded margin but lets the unity-feedback loop cross again near 100 MHz at light load} 160 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1700 0 0 {name=C1 model=cap_mim_m3_1 W=18.5 L=18.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 1 {name=l105 sig_type=std_logic lab=zero}
C {lab_pin.sym} 500 1730 0 1 {name=l106 sig_type=std_logic lab=out}
T {0.70 pF: 50 V/us at ff_hot and 12 MHz crossover at ss_hot; bottom plate on the driven output} 540 1680 0 0 0.2 0.2 {}
