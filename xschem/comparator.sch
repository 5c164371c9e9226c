v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -400 0 0 {name=p_inp lab=inp}
C {ipin.sym} -900 -360 0 0 {name=p_inn lab=inn}
C {ipin.sym} -900 -320 0 0 {name=p_clk lab=clk}
C {opin.sym} -900 -280 0 0 {name=p_outp lab=outp}
C {opin.sym} -900 -240 0 0 {name=p_outn lab=outn}
C {iopin.sym} -900 -200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -900 -160 0 0 {name=p_vss lab=vss}
T {STROBE BUFFER} -760 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -300 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -680 -330 -680 -350 {lab=vdd}
C {lab_pin.sym} -680 -350 3 0 {name=l1 lab=vdd}
N -680 -270 -680 -250 {lab=clk_b}
C {lab_pin.sym} -680 -250 1 0 {name=l2 lab=clk_b}
N -720 -300 -740 -300 {lab=clk}
C {lab_pin.sym} -740 -300 0 0 {name=l3 lab=clk}
N -680 -300 -660 -300 {lab=vdd}
C {lab_pin.sym} -660 -300 2 0 {name=l4 lab=vdd}
T {W 0.84 L 0.15} -650 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -160 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 -190 -680 -210 {lab=clk_b}
C {lab_pin.sym} -680 -210 3 0 {name=l5 lab=clk_b}
N -680 -130 -680 -110 {lab=vss}
C {lab_pin.sym} -680 -110 1 0 {name=l6 lab=vss}
N -720 -160 -740 -160 {lab=clk}
C {lab_pin.sym} -740 -160 0 0 {name=l7 lab=clk}
N -680 -160 -660 -160 {lab=vss}
C {lab_pin.sym} -660 -160 2 0 {name=l8 lab=vss}
T {W 0.42 L 0.15} -650 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 0 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -680 -30 -680 -50 {lab=vdd}
C {lab_pin.sym} -680 -50 3 0 {name=l9 lab=vdd}
N -680 30 -680 50 {lab=strobe}
C {lab_pin.sym} -680 50 1 0 {name=l10 lab=strobe}
N -720 0 -740 0 {lab=clk_b}
C {lab_pin.sym} -740 0 0 0 {name=l11 lab=clk_b}
N -680 0 -660 0 {lab=vdd}
C {lab_pin.sym} -660 0 2 0 {name=l12 lab=vdd}
T {W 2 L 0.15} -650 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 140 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 110 -680 90 {lab=strobe}
C {lab_pin.sym} -680 90 3 0 {name=l13 lab=strobe}
N -680 170 -680 190 {lab=vss}
C {lab_pin.sym} -680 190 1 0 {name=l14 lab=vss}
N -720 140 -740 140 {lab=clk_b}
C {lab_pin.sym} -740 140 0 0 {name=l15 lab=clk_b}
N -680 140 -660 140 {lab=vss}
C {lab_pin.sym} -660 140 2 0 {name=l16 lab=vss}
T {W 1 L 0.15} -650 115 0 0 0.2 0.2 {}
T {STRONGARM LATCH} -320 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -280 -330 -280 -350 {lab=vdd}
C {lab_pin.sym} -280 -350 3 0 {name=l17 lab=vdd}
N -280 -270 -280 -250 {lab=drain_p}
C {lab_pin.sym} -280 -250 1 0 {name=l18 lab=drain_p}
N -320 -300 -340 -300 {lab=strobe}
C {lab_pin.sym} -340 -300 0 0 {name=l19 lab=strobe}
N -280 -300 -260 -300 {lab=vdd}
C {lab_pin.sym} -260 -300 2 0 {name=l20 lab=vdd}
T {W 0.5 L 0.15} -250 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -440 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -80 -470 -80 -490 {lab=vdd}
C {lab_pin.sym} -80 -490 3 0 {name=l21 lab=vdd}
N -80 -410 -80 -390 {lab=set_n}
C {lab_pin.sym} -80 -390 1 0 {name=l22 lab=set_n}
N -120 -440 -140 -440 {lab=strobe}
C {lab_pin.sym} -140 -440 0 0 {name=l23 lab=strobe}
N -80 -440 -60 -440 {lab=vdd}
C {lab_pin.sym} -60 -440 2 0 {name=l24 lab=vdd}
T {W 0.5 L 0.15} -50 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -440 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 80 -470 80 -490 {lab=vdd}
C {lab_pin.sym} 80 -490 3 0 {name=l25 lab=vdd}
N 80 -410 80 -390 {lab=set_n}
C {lab_pin.sym} 80 -390 1 0 {name=l26 lab=set_n}
N 40 -440 20 -440 {lab=reset_n}
C {lab_pin.sym} 20 -440 0 0 {name=l27 lab=reset_n}
N 80 -440 100 -440 {lab=vdd}
C {lab_pin.sym} 100 -440 2 0 {name=l28 lab=vdd}
T {W 1 L 0.15} 110 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 320 -470 320 -490 {lab=vdd}
C {lab_pin.sym} 320 -490 3 0 {name=l29 lab=vdd}
N 320 -410 320 -390 {lab=reset_n}
C {lab_pin.sym} 320 -390 1 0 {name=l30 lab=reset_n}
N 280 -440 260 -440 {lab=set_n}
C {lab_pin.sym} 260 -440 0 0 {name=l31 lab=set_n}
N 320 -440 340 -440 {lab=vdd}
C {lab_pin.sym} 340 -440 2 0 {name=l32 lab=vdd}
T {W 1 L 0.15} 350 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -440 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 480 -470 480 -490 {lab=vdd}
C {lab_pin.sym} 480 -490 3 0 {name=l33 lab=vdd}
N 480 -410 480 -390 {lab=reset_n}
C {lab_pin.sym} 480 -390 1 0 {name=l34 lab=reset_n}
N 440 -440 420 -440 {lab=strobe}
C {lab_pin.sym} 420 -440 0 0 {name=l35 lab=strobe}
N 480 -440 500 -440 {lab=vdd}
C {lab_pin.sym} 500 -440 2 0 {name=l36 lab=vdd}
T {W 0.5 L 0.15} 510 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 640 -330 640 -350 {lab=vdd}
C {lab_pin.sym} 640 -350 3 0 {name=l37 lab=vdd}
N 640 -270 640 -250 {lab=drain_n}
C {lab_pin.sym} 640 -250 1 0 {name=l38 lab=drain_n}
N 600 -300 580 -300 {lab=strobe}
C {lab_pin.sym} 580 -300 0 0 {name=l39 lab=strobe}
N 640 -300 660 -300 {lab=vdd}
C {lab_pin.sym} 660 -300 2 0 {name=l40 lab=vdd}
T {W 0.5 L 0.15} 670 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -260 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -290 80 -310 {lab=set_n}
C {lab_pin.sym} 80 -310 3 0 {name=l41 lab=set_n}
N 80 -230 80 -210 {lab=drain_p}
C {lab_pin.sym} 80 -210 1 0 {name=l42 lab=drain_p}
N 40 -260 20 -260 {lab=reset_n}
C {lab_pin.sym} 20 -260 0 0 {name=l43 lab=reset_n}
N 80 -260 100 -260 {lab=vss}
C {lab_pin.sym} 100 -260 2 0 {name=l44 lab=vss}
T {W 1 L 0.15} 110 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -290 320 -310 {lab=reset_n}
C {lab_pin.sym} 320 -310 3 0 {name=l45 lab=reset_n}
N 320 -230 320 -210 {lab=drain_n}
C {lab_pin.sym} 320 -210 1 0 {name=l46 lab=drain_n}
N 280 -260 260 -260 {lab=set_n}
C {lab_pin.sym} 260 -260 0 0 {name=l47 lab=set_n}
N 320 -260 340 -260 {lab=vss}
C {lab_pin.sym} 340 -260 2 0 {name=l48 lab=vss}
T {W 1 L 0.15} 350 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -100 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 80 -130 80 -150 {lab=drain_p}
C {lab_pin.sym} 80 -150 3 0 {name=l49 lab=drain_p}
N 80 -70 80 -50 {lab=tail}
C {lab_pin.sym} 80 -50 1 0 {name=l50 lab=tail}
N 40 -100 20 -100 {lab=inp}
C {lab_pin.sym} 20 -100 0 0 {name=l51 lab=inp}
N 80 -100 100 -100 {lab=vss}
C {lab_pin.sym} 100 -100 2 0 {name=l52 lab=vss}
T {W 4 L 0.5} 110 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 320 -130 320 -150 {lab=drain_n}
C {lab_pin.sym} 320 -150 3 0 {name=l53 lab=drain_n}
N 320 -70 320 -50 {lab=tail}
C {lab_pin.sym} 320 -50 1 0 {name=l54 lab=tail}
N 280 -100 260 -100 {lab=inn}
C {lab_pin.sym} 260 -100 0 0 {name=l55 lab=inn}
N 320 -100 340 -100 {lab=vss}
C {lab_pin.sym} 340 -100 2 0 {name=l56 lab=vss}
T {W 4 L 0.5} 350 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 60 0 0 {name=M3 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 30 200 10 {lab=tail}
C {lab_pin.sym} 200 10 3 0 {name=l57 lab=tail}
N 200 90 200 110 {lab=vss}
C {lab_pin.sym} 200 110 1 0 {name=l58 lab=vss}
N 160 60 140 60 {lab=strobe}
C {lab_pin.sym} 140 60 0 0 {name=l59 lab=strobe}
N 200 60 220 60 {lab=vss}
C {lab_pin.sym} 220 60 2 0 {name=l60 lab=vss}
T {W 4 L 0.15} 230 35 0 0 0.2 0.2 {}
T {NAND SR LATCH} 820 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -440 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 860 -470 860 -490 {lab=vdd}
C {lab_pin.sym} 860 -490 3 0 {name=l61 lab=vdd}
N 860 -410 860 -390 {lab=outp}
C {lab_pin.sym} 860 -390 1 0 {name=l62 lab=outp}
N 820 -440 800 -440 {lab=set_n}
C {lab_pin.sym} 800 -440 0 0 {name=l63 lab=set_n}
N 860 -440 880 -440 {lab=vdd}
C {lab_pin.sym} 880 -440 2 0 {name=l64 lab=vdd}
T {W 1 L 0.15} 890 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -470 1020 -490 {lab=vdd}
C {lab_pin.sym} 1020 -490 3 0 {name=l65 lab=vdd}
N 1020 -410 1020 -390 {lab=outp}
C {lab_pin.sym} 1020 -390 1 0 {name=l66 lab=outp}
N 980 -440 960 -440 {lab=outn}
C {lab_pin.sym} 960 -440 0 0 {name=l67 lab=outn}
N 1020 -440 1040 -440 {lab=vdd}
C {lab_pin.sym} 1040 -440 2 0 {name=l68 lab=vdd}
T {W 1 L 0.15} 1050 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 -330 940 -350 {lab=outp}
C {lab_pin.sym} 940 -350 3 0 {name=l69 lab=outp}
N 940 -270 940 -250 {lab=stack_p}
C {lab_pin.sym} 940 -250 1 0 {name=l70 lab=stack_p}
N 900 -300 880 -300 {lab=set_n}
C {lab_pin.sym} 880 -300 0 0 {name=l71 lab=set_n}
N 940 -300 960 -300 {lab=vss}
C {lab_pin.sym} 960 -300 2 0 {name=l72 lab=vss}
T {W 1 L 0.15} 970 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -160 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 -190 940 -210 {lab=stack_p}
C {lab_pin.sym} 940 -210 3 0 {name=l73 lab=stack_p}
N 940 -130 940 -110 {lab=vss}
C {lab_pin.sym} 940 -110 1 0 {name=l74 lab=vss}
N 900 -160 880 -160 {lab=outn}
C {lab_pin.sym} 880 -160 0 0 {name=l75 lab=outn}
N 940 -160 960 -160 {lab=vss}
C {lab_pin.sym} 960 -160 2 0 {name=l76 lab=vss}
T {W 1 L 0.15} 970 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -440 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1260 -470 1260 -490 {lab=vdd}
C {lab_pin.sym} 1260 -490 3 0 {name=l77 lab=vdd}
N 1260 -410 1260 -390 {lab=outn}
C {lab_pin.sym} 1260 -390 1 0 {name=l78 lab=outn}
N 1220 -440 1200 -440 {lab=reset_n}
C {lab_pin.sym} 1200 -440 0 0 {name=l79 lab=reset_n}
N 1260 -440 1280 -440 {lab=vdd}
C {lab_pin.sym} 1280 -440 2 0 {name=l80 lab=vdd}
T {W 1 L 0.15} 1290 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -440 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -470 1420 -490 {lab=vdd}
C {lab_pin.sym} 1420 -490 3 0 {name=l81 lab=vdd}
N 1420 -410 1420 -390 {lab=outn}
C {lab_pin.sym} 1420 -390 1 0 {name=l82 lab=outn}
N 1380 -440 1360 -440 {lab=outp}
C {lab_pin.sym} 1360 -440 0 0 {name=l83 lab=outp}
N 1420 -440 1440 -440 {lab=vdd}
C {lab_pin.sym} 1440 -440 2 0 {name=l84 lab=vdd}
T {W 1 L 0.15} 1450 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -300 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1340 -330 1340 -350 {lab=outn}
C {lab_pin.sym} 1340 -350 3 0 {name=l85 lab=outn}
N 1340 -270 1340 -250 {lab=stack_n}
C {lab_pin.sym} 1340 -250 1 0 {name=l86 lab=stack_n}
N 1300 -300 1280 -300 {lab=reset_n}
C {lab_pin.sym} 1280 -300 0 0 {name=l87 lab=reset_n}
N 1340 -300 1360 -300 {lab=vss}
C {lab_pin.sym} 1360 -300 2 0 {name=l88 lab=vss}
T {W 1 L 0.15} 1370 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -160 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1340 -190 1340 -210 {lab=stack_n}
C {lab_pin.sym} 1340 -210 3 0 {name=l89 lab=stack_n}
N 1340 -130 1340 -110 {lab=vss}
C {lab_pin.sym} 1340 -110 1 0 {name=l90 lab=vss}
N 1300 -160 1280 -160 {lab=outp}
C {lab_pin.sym} 1280 -160 0 0 {name=l91 lab=outp}
N 1340 -160 1360 -160 {lab=vss}
C {lab_pin.sym} 1360 -160 2 0 {name=l92 lab=vss}
T {W 1 L 0.15} 1370 -185 0 0 0.2 0.2 {}
