* middle level with an inner node and a leaf
.subckt middle a b vss
xleaf a inner vss leaf
xcap inner b sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=2 m=2
.ends
