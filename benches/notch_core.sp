notch core alone, driven at its ports, 10 Hz and 50 Hz tones, passband gain and 50 Hz rejection
.include ../spice/notch_core.spice

vsupply vdd 0 {vdd}

* bias at the ports: the two 0.5 uA sinks of the bias block, and vcm through the 2 pF that
* decouples it there
iib_bp ib_bp 0 0.5u
iib_sum ib_sum 0 0.5u
vreference reference 0 0.65
rcm reference vcm 10k
xcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mult=1 m=1

* non-overlapping phases and complements, 250 ns apart as the clock generator gives them at tt,
* each through 1 kOhm with 20 ns edges
.param gap=250n
vphi1 phi1_source 0 pulse(0 {vdd} {gap} 20n 20n {250u - 2*gap - 20n} 500u)
vphi1b phi1b_source 0 pulse({vdd} 0 {gap} 20n 20n {250u - 2*gap - 20n} 500u)
vphi2 phi2_source 0 pulse(0 {vdd} {250u + gap} 20n 20n {250u - 2*gap - 20n} 500u)
vphi2b phi2b_source 0 pulse({vdd} 0 {250u + gap} 20n 20n {250u - 2*gap - 20n} 500u)
rphi1 phi1_source phi1 1k
rphi1b phi1b_source phi1b 1k
rphi2 phi2_source phi2 1k
rphi2b phi2b_source phi2b 1k

* front-end output stand-in: 50 mV of each tone on each side about 0.65 V, through 100 kOhm and its 5 pF load
vcommon common 0 0.65
vtonep tonep common dc 0 sin(0 50m 10 0 0 0) 
vtone50p srcp tonep dc 0 sin(0 50m 50 0 0 0)
vtonen tonen common dc 0 sin(0 -50m 10 0 0 0)
vtone50n srcn tonen dc 0 sin(0 -50m 50 0 0 0)
rsrcp srcp xp 100k
rsrcn srcn xn 100k
cfep xp 0 5p
cfen xn 0 5p

xnotch vdd 0 xp xn outp outn ib_bp ib_sum vcm phi1 phi1b phi2 phi2b notch_core

* channel output load
cloadp outp 0 2p
cloadn outn 0 2p

* every capacitor starts uncharged, with its nodes at vcm
.ic v(xnotch.xbandpass_vgp)=0.65 v(xnotch.xbandpass_vgn)=0.65
.ic v(xnotch.xbandpass_xnetwork_flp)=0.65 v(xnotch.xbandpass_xnetwork_fln)=0.65
.ic v(xnotch.xbandpass_xnetwork_swp)=0.65 v(xnotch.xbandpass_xnetwork_swn)=0.65
.ic v(xnotch.xbandpass_xnetwork_ibp)=0.65 v(xnotch.xbandpass_xnetwork_ibn)=0.65
.ic v(xnotch.xbandpass_xnetwork_ltp)=0.65 v(xnotch.xbandpass_xnetwork_ltn)=0.65
.ic v(xnotch.xbandpass_xnetwork_lbp)=0.65 v(xnotch.xbandpass_xnetwork_lbn)=0.65
.ic v(xnotch.xsummer_vgp)=0.65 v(xnotch.xsummer_vgn)=0.65
.ic v(xnotch.xsummer_xnetwork_topp)=0.65 v(xnotch.xsummer_xnetwork_topn)=0.65
.ic v(xnotch.xsummer_xnetwork_bxp)=0.65 v(xnotch.xsummer_xnetwork_bxn)=0.65
.ic v(xnotch.xsummer_xnetwork_bbp)=0.65 v(xnotch.xsummer_xnetwork_bbn)=0.65
.ic v(xnotch.xsummer_xnetwork_bdp)=0.65 v(xnotch.xsummer_xnetwork_bdn)=0.65

.include lib/notch_tolerances.sp

.control
save v(outp) v(outn) v(srcp) v(srcn) i(vsupply)
* the sources carry no baseline, so one evenly weighted 10 Hz period after the notch settles will do
tran 2u 0.2201 0 10u
set quad_flat
let quad_from = 0.12
let quad_to = 0.22

let tone_out = v(outp) - v(outn)
let tone_in = v(srcp) - v(srcn)
let tone_hz = 10
.include lib/tone_gain.sp
let gain_db = tone_gain_db
let tone_hz = 50
.include lib/tone_gain.sp
let rejection_db = gain_db - tone_gain_db
meas tran idd_avg avg i(vsupply) from=0.12 to=0.22
let idd_ua = -1e6*idd_avg
echo "gain_db = $&gain_db"
echo "rejection_db = $&rejection_db"
echo "idd_ua = $&idd_ua"
.endc
.end
