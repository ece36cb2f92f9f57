notch core alone, 10 Hz and 50 Hz tones, passband gain and 50 Hz rejection
.include ../spice/notch_core.spice

vsupply vdd 0 {vdd}

* bias block; the front-end sink is returned to the supply
xbias vdd 0 vdd ib_bp ib_sum vcm vpr bias
.nodeset v(xbias.n1)=0.55 v(xbias.p1)=1.1 v(vcm)=0.65 v(vpr)=0.2 v(xbias.st)=0

* clock generator from a 2 kHz clock through 1 kOhm with 20 ns edges
vclock source 0 pulse(0 {vdd} 250u 20n 20n {250u - 20n} 500u)
rclock source clk 1k
xclock vdd 0 clk phi1 phi1b phi2 phi2b clkgen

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
