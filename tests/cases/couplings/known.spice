* two MIM units from a to b, one from c to vss, wiring capacitors in both node orders
.subckt known a b c vss
X0 a b sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X1 b a sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X2 c vss sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
Cw0 a b 4e-15
Cw1 b a 1f
Cw2 a vss 2.5e-15
Cw3 vss c 0.5f
Cw4 c a 1e-16
.ends known
