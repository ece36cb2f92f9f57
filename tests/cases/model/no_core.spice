* notch core with one capacitor on every model net, for the lumping test
.subckt notch_kernel vdd vss xp xn outp outn ib_bp ib_sum vcm phi1 phi1b phi2 phi2b
X1 xbandpass_xnetwork_flp xbandpass_vgp sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X2 xbandpass_xnetwork_flp xbandpass_vgp sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X3 xbandpass_xnetwork_fln xbandpass_vgn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=2 m=2
X4 xbandpass_xnetwork_ltp xbandpass_xnetwork_lbp sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1
X5 xbandpass_xnetwork_ltn xbandpass_xnetwork_lbn sky130_fd_pr__cap_mim_m3_1 W=6 L=6 mult=1 m=1
Cw1 xbandpass_xnetwork_flp vss 2f
Cw2 vcm xbandpass_xnetwork_fln 4f
Cw3 xbandpass_xnetwork_flp xbandpass_xnetwork_fln 1f
Cw4 xbandpass_xnetwork_flp xbandpass_vgn 3f
Cw5 xbandpass_vgp xbandpass_xnetwork_fln 1f
Cw6 xp xbandpass_xnetwork_ibp 0.5f
Cw7 xn xbandpass_xnetwork_ibn 0.5f
Cw8 xbandpass_xnetwork_swp vss 1f
Cw9 xbandpass_xnetwork_swn vss 1f
Cw10 bpp vss 10f
Cw11 bpn vss 10f
Cw12 xsummer_xnetwork_bxp xsummer_xnetwork_topp 7f
Cw13 xsummer_xnetwork_topn xsummer_xnetwork_bxn 9f
Cw14 xsummer_vgp outp 1f
Cw15 xsummer_vgn outn 1f
Cw16 xsummer_xnetwork_bbp vss 1f
Cw17 xsummer_xnetwork_bbn vss 1f
Cw18 xsummer_xnetwork_bdp vss 1f
Cw19 xsummer_xnetwork_bdn vss 1f
Cw20 vdd vss 100f
X6 xbandpass_xnetwork_swp vcm phi1 vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.15
.ends
* a cell after the notch core whose capacitors must not count
.subckt other a b
Cw1 xbandpass_xnetwork_flp a 1p
.ends
