v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=ta}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=c1a}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=c2a}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=tb}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=c1b}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=c2b}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
T {UNIT CAPACITORS} 0 -260 0 0 0.3 0.3 {}
T {W = L = 15.66 gives 0.500 pF, the kit adding 0.15 um to each side} 0 -230 0 0 0.2 0.2 {}
T {Placement in two rows, inside a grounded grid and a ring of narrow
dummy strips at the unit pitch (metal3 and metal4 on vss, drawn by
layout/core.tcl; no MIM dummies):
  C1A  C2A  C1B  C2B
  C2B  C1B  C2A  C1A} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 20 0 0 {name=C1A_1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 110 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 -10 0 0 {name=l15 lab=ta}
C {lab_pin.sym} 100 50 0 0 {name=l16 lab=c1a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 20 0 0 {name=C2A_1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 210 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 -10 0 0 {name=l17 lab=ta}
C {lab_pin.sym} 200 50 0 0 {name=l18 lab=c2a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 20 0 0 {name=C1B_1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 310 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -10 0 0 {name=l19 lab=tb}
C {lab_pin.sym} 300 50 0 0 {name=l20 lab=c1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 20 0 0 {name=C2B_1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 410 55 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 -10 0 0 {name=l21 lab=tb}
C {lab_pin.sym} 400 50 0 0 {name=l22 lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 140 0 0 {name=C2B_2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 110 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 110 0 0 {name=l27 lab=tb}
C {lab_pin.sym} 100 170 0 0 {name=l28 lab=c2b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 140 0 0 {name=C1B_2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 210 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 110 0 0 {name=l29 lab=tb}
C {lab_pin.sym} 200 170 0 0 {name=l30 lab=c1b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 140 0 0 {name=C2A_2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 310 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 110 0 0 {name=l31 lab=ta}
C {lab_pin.sym} 300 170 0 0 {name=l32 lab=c2a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 140 0 0 {name=C1A_2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {half of 1 pF} 410 175 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 110 0 0 {name=l33 lab=ta}
C {lab_pin.sym} 400 170 0 0 {name=l34 lab=c1a}
