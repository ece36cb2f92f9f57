* switched-capacitor multiple-feedback band-pass, centre fclk/40

* every capacitor is a whole count of one 4.5 um x 4.5 um MIM unit, top plate (c0) first;
* only top plates touch the floating nodes flp and fln
.subckt bandpass_network vdd vss inp inn outp outn vgp vgn vcm phi1 phi1b phi2 phi2b

* p side
xc1p flp vgp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=150 m=150
xc2p flp outp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=78 m=78
xcinp swp ibp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xcdampp swp vcm sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=64 m=64
xcloopp ltp lbp sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=4 m=4
xs1p ibp inp phi1 phi1b vdd vss tgate
xs2p ibp vcm phi2 phi2b vdd vss tgate
xs3p swp vcm phi1 phi1b vdd vss tgate
xs4p swp flp phi2 phi2b vdd vss tgate
xs5p ltp vcm phi1 phi1b vdd vss tgate
xs6p ltp vgp phi2 phi2b vdd vss tgate
xs7p lbp vcm phi1 phi1b vdd vss tgate
xs8p lbp outp phi2 phi2b vdd vss tgate

* n side
xc1n fln vgn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=150 m=150
xc2n fln outn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=78 m=78
xcinn swn ibn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=8 m=8
xcdampn swn vcm sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=64 m=64
xcloopn ltn lbn sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=4 m=4
xs1n ibn inn phi1 phi1b vdd vss tgate
xs2n ibn vcm phi2 phi2b vdd vss tgate
xs3n swn vcm phi1 phi1b vdd vss tgate
xs4n swn fln phi2 phi2b vdd vss tgate
xs5n ltn vcm phi1 phi1b vdd vss tgate
xs6n ltn vgn phi2 phi2b vdd vss tgate
xs7n lbn vcm phi1 phi1b vdd vss tgate
xs8n lbn outn phi2 phi2b vdd vss tgate

* fixed loads hold the loops' crossover down in phi1, when the floating nodes leave the outputs
* almost unloaded
xcloadp outp vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=24 m=24
xcloadn outn vss sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=24 m=24
.ends

.subckt bandpass vdd vss inp inn outp outn ibias vcm phi1 phi1b phi2 phi2b
xnetwork vdd vss inp inn outp outn vgp vgn vcm phi1 phi1b phi2 phi2b bandpass_network
xota vdd vss vgn vgp outp outn ibias vcm sc_ota
.ends
