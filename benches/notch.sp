notch core alone, 10 Hz and 50 Hz tones, passband gain and 50 Hz rejection
.include ../spice/notch_core.spice

vsupply vdd 0 {vdd}

* bench stand-ins for the bias block, to be replaced by: xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
ibbp ib_bp 0 0.5u
ibsum ib_sum 0 0.5u
vvcm vcm 0 0.65

* bench stand-in for the clock generator: 2 kHz, 20 ns edges, at least 100 ns between phases
vclk1 clk1 0 pulse(0 {vdd} 100n 20n 20n 249.76u 500u)
vclk1b clk1b 0 pulse({vdd} 0 100n 20n 20n 249.76u 500u)
vclk2 clk2 0 pulse(0 {vdd} 250u 20n 20n 249.76u 500u)
vclk2b clk2b 0 pulse({vdd} 0 250u 20n 20n 249.76u 500u)
rclk1 clk1 phi1 1k
rclk1b clk1b phi1b 1k
rclk2 clk2 phi2 1k
rclk2b clk2b phi2b 1k

* front-end output stand-in: 50 mV of each tone on each side, through 100 kOhm and its 5 pF load
vtonep tonep vcm dc 0 sin(0 50m 10 0 0 0) 
vtone50p srcp tonep dc 0 sin(0 50m 50 0 0 0)
vtonen tonen vcm dc 0 sin(0 -50m 10 0 0 0)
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
.ic v(xnotch.xbandpass.vgp)=0.65 v(xnotch.xbandpass.vgn)=0.65
.ic v(xnotch.xbandpass.xnetwork.flp)=0.65 v(xnotch.xbandpass.xnetwork.fln)=0.65
.ic v(xnotch.xbandpass.xnetwork.swp)=0.65 v(xnotch.xbandpass.xnetwork.swn)=0.65
.ic v(xnotch.xbandpass.xnetwork.ibp)=0.65 v(xnotch.xbandpass.xnetwork.ibn)=0.65
.ic v(xnotch.xbandpass.xnetwork.ltp)=0.65 v(xnotch.xbandpass.xnetwork.ltn)=0.65
.ic v(xnotch.xbandpass.xnetwork.lbp)=0.65 v(xnotch.xbandpass.xnetwork.lbn)=0.65
.ic v(xnotch.xsummer.vgp)=0.65 v(xnotch.xsummer.vgn)=0.65
.ic v(xnotch.xsummer.xnetwork.topp)=0.65 v(xnotch.xsummer.xnetwork.topn)=0.65
.ic v(xnotch.xsummer.xnetwork.bxp)=0.65 v(xnotch.xsummer.xnetwork.bxn)=0.65
.ic v(xnotch.xsummer.xnetwork.bbp)=0.65 v(xnotch.xsummer.xnetwork.bbn)=0.65
.ic v(xnotch.xsummer.xnetwork.bdp)=0.65 v(xnotch.xsummer.xnetwork.bdn)=0.65

.control
save v(outp) v(outn) v(srcp) v(srcn) i(vsupply)
tran 2u 0.2 0 10u
let quad_from = 0.1
let quad_to = 0.2

let quad_signal = v(outp) - v(outn)
let quad_hz = 10
.include lib/quadrature.sp
let out_10 = quad_amplitude
let quad_hz = 50
.include lib/quadrature.sp
let out_50 = quad_amplitude

let quad_signal = v(srcp) - v(srcn)
let quad_hz = 10
.include lib/quadrature.sp
let in_10 = quad_amplitude
let quad_hz = 50
.include lib/quadrature.sp
let in_50 = quad_amplitude

let gain_db = db(out_10/in_10)
let rejection_db = db((out_10/in_10)/(out_50/in_50))
meas tran idd_avg avg i(vsupply) from=0.1 to=0.2
let idd_ua = -1e6*idd_avg
echo "gain_db = $&gain_db"
echo "rejection_db = $&rejection_db"
echo "idd_ua = $&idd_ua"
.endc
.end
