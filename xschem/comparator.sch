v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -500 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1000 -460 0 0 {name=p_inn lab=inn}
C {ipin.sym} -1000 -420 0 0 {name=p_clk lab=clk}
C {opin.sym} -1000 -380 0 0 {name=p_outp lab=outp}
C {opin.sym} -1000 -340 0 0 {name=p_outn lab=outn}
C {iopin.sym} -1000 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -260 0 0 {name=p_vss lab=vss}
T {STROBE BUFFER} -800 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 -440 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -740 -470 -740 -490 {lab=vdd}
C {lab_pin.sym} -740 -490 3 0 {name=l1 lab=vdd}
N -740 -410 -740 -390 {lab=clk_b}
C {lab_pin.sym} -740 -390 1 0 {name=l2 lab=clk_b}
N -780 -440 -800 -440 {lab=clk}
C {lab_pin.sym} -800 -440 0 0 {name=l3 lab=clk}
N -740 -440 -720 -440 {lab=vdd}
C {lab_pin.sym} -720 -440 2 0 {name=l4 lab=vdd}
T {W 0.84: light load on clk} -710 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 -300 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -740 -330 -740 -350 {lab=clk_b}
C {lab_pin.sym} -740 -350 3 0 {name=l5 lab=clk_b}
N -740 -270 -740 -250 {lab=vss}
C {lab_pin.sym} -740 -250 1 0 {name=l6 lab=vss}
N -780 -300 -800 -300 {lab=clk}
C {lab_pin.sym} -800 -300 0 0 {name=l7 lab=clk}
N -740 -300 -720 -300 {lab=vss}
C {lab_pin.sym} -720 -300 2 0 {name=l8 lab=vss}
T {W 0.42: light load on clk} -710 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -760 -140 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -740 -170 -740 -190 {lab=vdd}
C {lab_pin.sym} -740 -190 3 0 {name=l9 lab=vdd}
N -740 -110 -740 -90 {lab=strobe}
C {lab_pin.sym} -740 -90 1 0 {name=l10 lab=strobe}
N -780 -140 -800 -140 {lab=clk_b}
C {lab_pin.sym} -800 -140 0 0 {name=l11 lab=clk_b}
N -740 -140 -720 -140 {lab=vdd}
C {lab_pin.sym} -720 -140 2 0 {name=l12 lab=vdd}
T {W 2: five gates on strobe} -710 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -740 -30 -740 -50 {lab=strobe}
C {lab_pin.sym} -740 -50 3 0 {name=l13 lab=strobe}
N -740 30 -740 50 {lab=vss}
C {lab_pin.sym} -740 50 1 0 {name=l14 lab=vss}
N -780 0 -800 0 {lab=clk_b}
C {lab_pin.sym} -800 0 0 0 {name=l15 lab=clk_b}
N -740 0 -720 0 {lab=vss}
C {lab_pin.sym} -720 0 2 0 {name=l16 lab=vss}
T {W 1: five gates on strobe} -710 -25 0 0 0.2 0.2 {}
T {STRONGARM LATCH} -320 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 -100 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 40 -130 40 -150 {lab=drain_p}
C {lab_pin.sym} 40 -150 3 0 {name=l17 lab=drain_p}
N 40 -70 40 -50 {lab=tail}
C {lab_pin.sym} 40 -50 1 0 {name=l18 lab=tail}
N 0 -100 -20 -100 {lab=inp}
C {lab_pin.sym} -20 -100 0 0 {name=l19 lab=inp}
N 40 -100 60 -100 {lab=vss}
C {lab_pin.sym} 60 -100 2 0 {name=l20 lab=vss}
T {lvt W 4 L 1: offset, see note} 70 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 -130 320 -150 {lab=drain_n}
C {lab_pin.sym} 320 -150 3 0 {name=l21 lab=drain_n}
N 320 -70 320 -50 {lab=tail}
C {lab_pin.sym} 320 -50 1 0 {name=l22 lab=tail}
N 280 -100 260 -100 {lab=inn}
C {lab_pin.sym} 260 -100 0 0 {name=l23 lab=inn}
N 320 -100 340 -100 {lab=vss}
C {lab_pin.sym} 340 -100 2 0 {name=l24 lab=vss}
T {lvt W 4 L 1: offset, see note} 350 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 60 0 0 {name=M7 L=1 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 30 180 10 {lab=tail}
C {lab_pin.sym} 180 10 3 0 {name=l25 lab=tail}
N 180 90 180 110 {lab=vss}
C {lab_pin.sym} 180 110 1 0 {name=l26 lab=vss}
N 140 60 120 60 {lab=strobe}
C {lab_pin.sym} 120 60 0 0 {name=l27 lab=strobe}
N 180 60 200 60 {lab=vss}
C {lab_pin.sym} 200 60 2 0 {name=l28 lab=vss}
T {W 1.5 L 1: weak, see note} 210 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 40 -290 40 -310 {lab=latch_p}
C {lab_pin.sym} 40 -310 3 0 {name=l29 lab=latch_p}
N 40 -230 40 -210 {lab=drain_p}
C {lab_pin.sym} 40 -210 1 0 {name=l30 lab=drain_p}
N 0 -260 -20 -260 {lab=latch_n}
C {lab_pin.sym} -20 -260 0 0 {name=l31 lab=latch_n}
N 40 -260 60 -260 {lab=vss}
C {lab_pin.sym} 60 -260 2 0 {name=l32 lab=vss}
T {W 1: regeneration} 70 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -290 320 -310 {lab=latch_n}
C {lab_pin.sym} 320 -310 3 0 {name=l33 lab=latch_n}
N 320 -230 320 -210 {lab=drain_n}
C {lab_pin.sym} 320 -210 1 0 {name=l34 lab=drain_n}
N 280 -260 260 -260 {lab=latch_p}
C {lab_pin.sym} 260 -260 0 0 {name=l35 lab=latch_p}
N 320 -260 340 -260 {lab=vss}
C {lab_pin.sym} 340 -260 2 0 {name=l36 lab=vss}
T {W 1: regeneration} 350 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -440 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 40 -470 40 -490 {lab=vdd}
C {lab_pin.sym} 40 -490 3 0 {name=l37 lab=vdd}
N 40 -410 40 -390 {lab=latch_p}
C {lab_pin.sym} 40 -390 1 0 {name=l38 lab=latch_p}
N 0 -440 -20 -440 {lab=latch_n}
C {lab_pin.sym} -20 -440 0 0 {name=l39 lab=latch_n}
N 40 -440 60 -440 {lab=vdd}
C {lab_pin.sym} 60 -440 2 0 {name=l40 lab=vdd}
T {W 1: regeneration} 70 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -470 320 -490 {lab=vdd}
C {lab_pin.sym} 320 -490 3 0 {name=l41 lab=vdd}
N 320 -410 320 -390 {lab=latch_n}
C {lab_pin.sym} 320 -390 1 0 {name=l42 lab=latch_n}
N 280 -440 260 -440 {lab=latch_p}
C {lab_pin.sym} 260 -440 0 0 {name=l43 lab=latch_p}
N 320 -440 340 -440 {lab=vdd}
C {lab_pin.sym} 340 -440 2 0 {name=l44 lab=vdd}
T {W 1: regeneration} 350 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -180 -440 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -160 -470 -160 -490 {lab=vdd}
C {lab_pin.sym} -160 -490 3 0 {name=l45 lab=vdd}
N -160 -410 -160 -390 {lab=latch_p}
C {lab_pin.sym} -160 -390 1 0 {name=l46 lab=latch_p}
N -200 -440 -220 -440 {lab=strobe}
C {lab_pin.sym} -220 -440 0 0 {name=l47 lab=strobe}
N -160 -440 -140 -440 {lab=vdd}
C {lab_pin.sym} -140 -440 2 0 {name=l48 lab=vdd}
T {W 0.5: seven ticks to reset} -130 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -440 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 520 -470 520 -490 {lab=vdd}
C {lab_pin.sym} 520 -490 3 0 {name=l49 lab=vdd}
N 520 -410 520 -390 {lab=latch_n}
C {lab_pin.sym} 520 -390 1 0 {name=l50 lab=latch_n}
N 480 -440 460 -440 {lab=strobe}
C {lab_pin.sym} 460 -440 0 0 {name=l51 lab=strobe}
N 520 -440 540 -440 {lab=vdd}
C {lab_pin.sym} 540 -440 2 0 {name=l52 lab=vdd}
T {W 0.5: seven ticks to reset} 550 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -300 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -400 -330 -400 -350 {lab=vdd}
C {lab_pin.sym} -400 -350 3 0 {name=l53 lab=vdd}
N -400 -270 -400 -250 {lab=drain_p}
C {lab_pin.sym} -400 -250 1 0 {name=l54 lab=drain_p}
N -440 -300 -460 -300 {lab=strobe}
C {lab_pin.sym} -460 -300 0 0 {name=l55 lab=strobe}
N -400 -300 -380 -300 {lab=vdd}
C {lab_pin.sym} -380 -300 2 0 {name=l56 lab=vdd}
T {W 0.5: seven ticks to reset} -370 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 -330 720 -350 {lab=vdd}
C {lab_pin.sym} 720 -350 3 0 {name=l57 lab=vdd}
N 720 -270 720 -250 {lab=drain_n}
C {lab_pin.sym} 720 -250 1 0 {name=l58 lab=drain_n}
N 680 -300 660 -300 {lab=strobe}
C {lab_pin.sym} 660 -300 0 0 {name=l59 lab=strobe}
N 720 -300 740 -300 {lab=vdd}
C {lab_pin.sym} 740 -300 2 0 {name=l60 lab=vdd}
T {W 0.5: seven ticks to reset} 750 -325 0 0 0.2 0.2 {}
T {The tail is weak on purpose. The other comparator on sig kicks that node while
this one integrates. A strong tail (W 4 L 0.15) ends the integration within
0.3 ns and tripled the error at tt (17 mV against 5.5 mV). With the drawn
cell's wiring W 1.5 resolves 1 mV at ss_cold in 9.5 ns at vqn, where W 0.42
took 14.7 ns.
The pair has L 1 because the ss shift of the nfet_01v8_lvt threshold grows at
short L. Its 4 um2 give 3.9 mV sigma of offset.} -420 160 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1000 -900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -830 1020 -850 {lab=vdd}
C {lab_pin.sym} 1020 -850 3 0 {name=l61 lab=vdd}
N 1020 -770 1020 -750 {lab=set}
C {lab_pin.sym} 1020 -750 1 0 {name=l62 lab=set}
N 980 -800 960 -800 {lab=latch_p}
C {lab_pin.sym} 960 -800 0 0 {name=l63 lab=latch_p}
N 1020 -800 1040 -800 {lab=vdd}
C {lab_pin.sym} 1040 -800 2 0 {name=l64 lab=vdd}
T {W 0.42: low threshold} 1050 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -690 1020 -710 {lab=set}
C {lab_pin.sym} 1020 -710 3 0 {name=l65 lab=set}
N 1020 -630 1020 -610 {lab=vss}
C {lab_pin.sym} 1020 -610 1 0 {name=l66 lab=vss}
N 980 -660 960 -660 {lab=latch_p}
C {lab_pin.sym} 960 -660 0 0 {name=l67 lab=latch_p}
N 1020 -660 1040 -660 {lab=vss}
C {lab_pin.sym} 1040 -660 2 0 {name=l68 lab=vss}
T {W 1: low threshold} 1050 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -800 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1260 -830 1260 -850 {lab=vdd}
C {lab_pin.sym} 1260 -850 3 0 {name=l69 lab=vdd}
N 1260 -770 1260 -750 {lab=set_n}
C {lab_pin.sym} 1260 -750 1 0 {name=l70 lab=set_n}
N 1220 -800 1200 -800 {lab=set}
C {lab_pin.sym} 1200 -800 0 0 {name=l71 lab=set}
N 1260 -800 1280 -800 {lab=vdd}
C {lab_pin.sym} 1280 -800 2 0 {name=l72 lab=vdd}
T {W 0.84: one NAND input} 1290 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -660 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1260 -690 1260 -710 {lab=set_n}
C {lab_pin.sym} 1260 -710 3 0 {name=l73 lab=set_n}
N 1260 -630 1260 -610 {lab=vss}
C {lab_pin.sym} 1260 -610 1 0 {name=l74 lab=vss}
N 1220 -660 1200 -660 {lab=set}
C {lab_pin.sym} 1200 -660 0 0 {name=l75 lab=set}
N 1260 -660 1280 -660 {lab=vss}
C {lab_pin.sym} 1280 -660 2 0 {name=l76 lab=vss}
T {W 0.42: one NAND input} 1290 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -800 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1500 -830 1500 -850 {lab=vdd}
C {lab_pin.sym} 1500 -850 3 0 {name=l77 lab=vdd}
N 1500 -770 1500 -750 {lab=reset}
C {lab_pin.sym} 1500 -750 1 0 {name=l78 lab=reset}
N 1460 -800 1440 -800 {lab=latch_n}
C {lab_pin.sym} 1440 -800 0 0 {name=l79 lab=latch_n}
N 1500 -800 1520 -800 {lab=vdd}
C {lab_pin.sym} 1520 -800 2 0 {name=l80 lab=vdd}
T {W 0.42: low threshold} 1530 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -660 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1500 -690 1500 -710 {lab=reset}
C {lab_pin.sym} 1500 -710 3 0 {name=l81 lab=reset}
N 1500 -630 1500 -610 {lab=vss}
C {lab_pin.sym} 1500 -610 1 0 {name=l82 lab=vss}
N 1460 -660 1440 -660 {lab=latch_n}
C {lab_pin.sym} 1440 -660 0 0 {name=l83 lab=latch_n}
N 1500 -660 1520 -660 {lab=vss}
C {lab_pin.sym} 1520 -660 2 0 {name=l84 lab=vss}
T {W 1: low threshold} 1530 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -800 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1740 -830 1740 -850 {lab=vdd}
C {lab_pin.sym} 1740 -850 3 0 {name=l85 lab=vdd}
N 1740 -770 1740 -750 {lab=reset_n}
C {lab_pin.sym} 1740 -750 1 0 {name=l86 lab=reset_n}
N 1700 -800 1680 -800 {lab=reset}
C {lab_pin.sym} 1680 -800 0 0 {name=l87 lab=reset}
N 1740 -800 1760 -800 {lab=vdd}
C {lab_pin.sym} 1760 -800 2 0 {name=l88 lab=vdd}
T {W 0.84: one NAND input} 1770 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -660 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1740 -690 1740 -710 {lab=reset_n}
C {lab_pin.sym} 1740 -710 3 0 {name=l89 lab=reset_n}
N 1740 -630 1740 -610 {lab=vss}
C {lab_pin.sym} 1740 -610 1 0 {name=l90 lab=vss}
N 1700 -660 1680 -660 {lab=reset}
C {lab_pin.sym} 1680 -660 0 0 {name=l91 lab=reset}
N 1740 -660 1760 -660 {lab=vss}
C {lab_pin.sym} 1760 -660 2 0 {name=l92 lab=vss}
T {W 0.42: one NAND input} 1770 -685 0 0 0.2 0.2 {}
T {Inverters isolate the latch nodes from the NAND gates, whose input
capacitance depends on the stored state and would add hysteresis.
The first ones switch low so that the common droop of both nodes
during integration never reaches them.} 1000 -960 0 0 0.2 0.2 {}
T {NAND SR LATCH} 1000 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -470 1020 -490 {lab=vdd}
C {lab_pin.sym} 1020 -490 3 0 {name=l93 lab=vdd}
N 1020 -410 1020 -390 {lab=outp}
C {lab_pin.sym} 1020 -390 1 0 {name=l94 lab=outp}
N 980 -440 960 -440 {lab=set_n}
C {lab_pin.sym} 960 -440 0 0 {name=l95 lab=set_n}
N 1020 -440 1040 -440 {lab=vdd}
C {lab_pin.sym} 1040 -440 2 0 {name=l96 lab=vdd}
T {W 1: one gate outside} 1050 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -440 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1260 -470 1260 -490 {lab=vdd}
C {lab_pin.sym} 1260 -490 3 0 {name=l97 lab=vdd}
N 1260 -410 1260 -390 {lab=outp}
C {lab_pin.sym} 1260 -390 1 0 {name=l98 lab=outp}
N 1220 -440 1200 -440 {lab=outn}
C {lab_pin.sym} 1200 -440 0 0 {name=l99 lab=outn}
N 1260 -440 1280 -440 {lab=vdd}
C {lab_pin.sym} 1280 -440 2 0 {name=l100 lab=vdd}
T {W 1: one gate outside} 1290 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -300 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 -330 1140 -350 {lab=outp}
C {lab_pin.sym} 1140 -350 3 0 {name=l101 lab=outp}
N 1140 -270 1140 -250 {lab=stack_p}
C {lab_pin.sym} 1140 -250 1 0 {name=l102 lab=stack_p}
N 1100 -300 1080 -300 {lab=set_n}
C {lab_pin.sym} 1080 -300 0 0 {name=l103 lab=set_n}
N 1140 -300 1160 -300 {lab=vss}
C {lab_pin.sym} 1160 -300 2 0 {name=l104 lab=vss}
T {W 1: one gate outside} 1170 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -160 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 -190 1140 -210 {lab=stack_p}
C {lab_pin.sym} 1140 -210 3 0 {name=l105 lab=stack_p}
N 1140 -130 1140 -110 {lab=vss}
C {lab_pin.sym} 1140 -110 1 0 {name=l106 lab=vss}
N 1100 -160 1080 -160 {lab=outn}
C {lab_pin.sym} 1080 -160 0 0 {name=l107 lab=outn}
N 1140 -160 1160 -160 {lab=vss}
C {lab_pin.sym} 1160 -160 2 0 {name=l108 lab=vss}
T {W 1: one gate outside} 1170 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -440 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1500 -470 1500 -490 {lab=vdd}
C {lab_pin.sym} 1500 -490 3 0 {name=l109 lab=vdd}
N 1500 -410 1500 -390 {lab=outn}
C {lab_pin.sym} 1500 -390 1 0 {name=l110 lab=outn}
N 1460 -440 1440 -440 {lab=reset_n}
C {lab_pin.sym} 1440 -440 0 0 {name=l111 lab=reset_n}
N 1500 -440 1520 -440 {lab=vdd}
C {lab_pin.sym} 1520 -440 2 0 {name=l112 lab=vdd}
T {W 1: one gate outside} 1530 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -440 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1740 -470 1740 -490 {lab=vdd}
C {lab_pin.sym} 1740 -490 3 0 {name=l113 lab=vdd}
N 1740 -410 1740 -390 {lab=outn}
C {lab_pin.sym} 1740 -390 1 0 {name=l114 lab=outn}
N 1700 -440 1680 -440 {lab=outp}
C {lab_pin.sym} 1680 -440 0 0 {name=l115 lab=outp}
N 1740 -440 1760 -440 {lab=vdd}
C {lab_pin.sym} 1760 -440 2 0 {name=l116 lab=vdd}
T {W 1: one gate outside} 1770 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -330 1620 -350 {lab=outn}
C {lab_pin.sym} 1620 -350 3 0 {name=l117 lab=outn}
N 1620 -270 1620 -250 {lab=stack_n}
C {lab_pin.sym} 1620 -250 1 0 {name=l118 lab=stack_n}
N 1580 -300 1560 -300 {lab=reset_n}
C {lab_pin.sym} 1560 -300 0 0 {name=l119 lab=reset_n}
N 1620 -300 1640 -300 {lab=vss}
C {lab_pin.sym} 1640 -300 2 0 {name=l120 lab=vss}
T {W 1: one gate outside} 1650 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 -190 1620 -210 {lab=stack_n}
C {lab_pin.sym} 1620 -210 3 0 {name=l121 lab=stack_n}
N 1620 -130 1620 -110 {lab=vss}
C {lab_pin.sym} 1620 -110 1 0 {name=l122 lab=vss}
N 1580 -160 1560 -160 {lab=outp}
C {lab_pin.sym} 1560 -160 0 0 {name=l123 lab=outp}
N 1620 -160 1640 -160 {lab=vss}
C {lab_pin.sym} 1640 -160 2 0 {name=l124 lab=vss}
T {W 1: one gate outside} 1650 -185 0 0 0.2 0.2 {}
