* switched-capacitor summer: damped integrator taking x and the band-pass output with the notch weights

* x is sampled in phi1 on the same edge as in the band-pass; the band-pass output and the damping
* are taken delay-free in phi2, so both paths carry the same sample
.subckt summer_network vdd vss xp xn bpp bpn outp outn vgp vgn vcm phi1 phi1b phi2 phi2b

* p side
xcintp vgp outp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=4 m=4
xcxp topp bxp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xcbpp topp bbp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xcdampp topp bdp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xs1p topp vcm phi1 phi1b vdd vss tgate
xs2p topp vgp phi2 phi2b vdd vss tgate
xs3p bxp xp phi1 phi1b vdd vss tgate
xs4p bxp vcm phi2 phi2b vdd vss tgate
xs5p bbp vcm phi1 phi1b vdd vss tgate
xs6p bbp bpp phi2 phi2b vdd vss tgate
xs7p bdp vcm phi1 phi1b vdd vss tgate
xs8p bdp outp phi2 phi2b vdd vss tgate

* n side
xcintn vgn outn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=4 m=4
xcxn topn bxn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xcbpn topn bbn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xcdampn topn bdn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xs1n topn vcm phi1 phi1b vdd vss tgate
xs2n topn vgn phi2 phi2b vdd vss tgate
xs3n bxn xn phi1 phi1b vdd vss tgate
xs4n bxn vcm phi2 phi2b vdd vss tgate
xs5n bbn vcm phi1 phi1b vdd vss tgate
xs6n bbn bpn phi2 phi2b vdd vss tgate
xs7n bdn vcm phi1 phi1b vdd vss tgate
xs8n bdn outn phi2 phi2b vdd vss tgate
.ends

.subckt summer vdd vss xp xn bpp bpn outp outn ibias vcm phi1 phi1b phi2 phi2b
xnetwork vdd vss xp xn bpp bpn outp outn vgp vgn vcm phi1 phi1b phi2 phi2b summer_network
xota vdd vss vgn vgp outp outn ibias vcm sc_ota
.ends
