* notch core: band-pass and summer on shared phases
.include bandpass.spice
.include summer.spice

.subckt notch_core vdd vss xp xn outp outn ib_bp ib_sum vcm phi1 phi1b phi2 phi2b
xbandpass vdd vss xp xn bpp bpn ib_bp vcm phi1 phi1b phi2 phi2b bandpass
xsummer vdd vss xp xn bpp bpn outp outn ib_sum vcm phi1 phi1b phi2 phi2b summer
.ends
