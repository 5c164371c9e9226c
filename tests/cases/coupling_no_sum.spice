* small extracted core: known couplings
.subckt core vin vmid vout sig vdd vss
X1 ta c1a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X2 ta c2a sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X3 tb c1b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
X4 tb c2b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
C1 ta c1a 22.3f
C2 c2a ta 22.1f
C3 tb c1b 22.0F
C4 tb c2b 22.0f
C5 sun vout 0.1f
C6 vout sun 0.05f
C7 ta c1b 200a
C8 c2a tb 0.15e-15
C9 sig vss 3f
C10 sun vss 10f
.ends core
.subckt other sum vout
C1 sum vout 5f
.ends other
