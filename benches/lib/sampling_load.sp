* input sampling load of the notch core on one front-end output: the band-pass input capacitor
* (8 units) and the summer input capacitor (8 units) reach vcm through one switch in phi1 and
* leave the output in phi2, plus 30 fF of wire
.subckt sampling_load out vcm ph phb vdd vss
xswitch out top ph phb vdd vss tgate
xsample top vcm sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=16 m=16
cwire out vss 30f
.ends sampling_load
