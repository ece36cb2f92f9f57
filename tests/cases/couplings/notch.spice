* c1 of two units with 5 fF of fringe, cin of one unit with 3 fF, and the floating node 10 fF to vss
.subckt notch vss vcm
X0 xbandpass_xnetwork_flp xbandpass_vgp sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X1 xbandpass_xnetwork_flp xbandpass_vgp sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X2 xbandpass_xnetwork_swp xbandpass_xnetwork_ibp sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
Cw0 xbandpass_vgp xbandpass_xnetwork_flp 5f
Cw1 xbandpass_xnetwork_swp xbandpass_xnetwork_ibp 3f
Cw2 vss xbandpass_xnetwork_flp 6f
Cw3 xbandpass_xnetwork_flp vcm 4f
.ends notch
