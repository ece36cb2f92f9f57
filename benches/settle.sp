front-end output settling at the end of phi1, with the notch core's sampling capacitors on it
.include ../spice/frontend.spice
.include ../spice/notch_core.spice

vsupply vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfrontend vdd 0 inp inn fep fen ib_fe vcm vpr frontend
xnotch vdd 0 fep fen outp outn ib_bp ib_sum vcm phi1 phi1b phi2 phi2b notch_core
xclock vdd 0 clk phi1 phi1b phi2 phi2b clkgen
cloadp outp 0 2p
cloadn outn 0 2p

* an unloaded twin of the front end with its own bias; the difference of the two outputs is
* the kick of the sampling capacitors alone, free of the signal's own slope
xtwinbias vdd 0 twin_fe twin_bp twin_sum twin_cm twin_pr bias
xtwin vdd 0 twinp twinn tp tn twin_fe twin_cm twin_pr frontend
vtwinbp twin_bp vdd 0
vtwinsum twin_sum vdd 0

* wire loads of the channel on the front-end outputs and phase lines
cwfep fep 0 30f
cwfen fen 0 30f
cwphi1 phi1 0 50f
cwphi1b phi1b 0 50f
cwphi2 phi2 0 50f
cwphi2b phi2b 0 50f

* 2 mV differential at 100 Hz about vdd/2 from 5 ms, crests at 7.5 ms and 12.5 ms
* each crest brings the outputs to the level of a 10 Hz crest with no slope, and the kick there
* is about 5 % larger than at the crests of a 10 Hz tone at 25 ms and 75 ms
vcommon common 0 {vdd/2}
vp sp common sin(0 1m 100 5m)
vn sn common sin(0 -1m 100 5m)
rep sp inp 51k
cep sp inp 47n
ren sn inn 51k
cen sn inn 47n
rtp sp twinp 51k
ctp sp twinp 47n
rtn sn twinn 51k
ctn sn twinn 47n

* clock rising a quarter period before each crest, so that phi1 is centred on it; the crests
* fall on whole periods at 2 and 2.4 kHz
.param fclk=2000
vclock source 0 pulse(0 {vdd} {0.75/fclk} 20n 20n {0.5/fclk - 20n} {1/fclk})
rclock source clk 1k

.nodeset v(xbias.n1)=0.55 v(xbias.p1)=1.1 v(vcm)=0.65 v(vpr)=0.2 v(xbias.st)=0
.nodeset v(xtwinbias.n1)=0.55 v(xtwinbias.p1)=1.1 v(twin_cm)=0.65 v(twin_pr)=0.2 v(xtwinbias.st)=0
.nodeset v(fep)=0.65 v(fen)=0.65 v(tp)=0.65 v(tn)=0.65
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

.control
save vdd phi1 phi1b fep fen tp tn
* 2 us steps through the kick's decay
tran 1u 12.8m 0 2u

let settle_signal = (v(fep) - v(fen)) - (v(tp) - v(tn))
* a line is on while phi1 is high or phi1b low, whichever comes first
let settle_supply = v(vdd)
let settle_phase = (v(phi1) + v(vdd) - v(phi1b) + abs(v(phi1) - v(vdd) + v(phi1b)))/2
* both devices conduct while phi1 is high and phi1b low
let settle_hold = (v(phi1) + v(vdd) - v(phi1b) - abs(v(phi1) - v(vdd) + v(phi1b)))/2
compose settle_starts values 7.3m 12.3m
.include lib/settle.sp
echo "settle_pct = $&settle_pct"
.endc
.end
