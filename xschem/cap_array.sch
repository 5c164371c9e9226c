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
T {Placement, dummies (D) around two rows:
  D    D    D    D    D    D
  D  C1A  C2A  C1B  C2B    D
  D  C2B  C1B  C2A  C1A    D
  D    D    D    D    D    D} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CD1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 10 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 270 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 0 330 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 300 0 0 {name=CD2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 110 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 270 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 100 330 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=CD3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 210 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 270 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 200 330 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CD4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 310 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 300 330 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CD5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 410 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 270 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 400 330 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CD6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 510 335 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 270 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 330 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 420 0 0 {name=CD7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 10 455 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 390 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 0 450 0 0 {name=l14 lab=vss}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 420 0 0 {name=CD8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 510 455 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 390 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 500 450 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 540 0 0 {name=CD9 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 10 575 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 510 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 0 570 0 0 {name=l26 lab=vss}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 540 0 0 {name=CD10 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 510 575 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 510 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 500 570 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CD11 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 10 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 0 690 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 660 0 0 {name=CD12 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 110 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 100 690 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 660 0 0 {name=CD13 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 210 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 200 630 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 200 690 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 660 0 0 {name=CD14 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 310 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 630 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 300 690 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 660 0 0 {name=CD15 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 410 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 630 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 400 690 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 660 0 0 {name=CD16 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
T {edge dummy, same size} 510 695 0 0 0.15 0.15 {}
C {lab_pin.sym} 500 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 500 690 0 0 {name=l48 lab=vss}
