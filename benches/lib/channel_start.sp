* starting point of the channel instance xchannel
* the bias loop needs a guess to converge at ss_cold
.nodeset v(xchannel.xbias.n1)=0.55 v(xchannel.xbias.p1)=1.1 v(xchannel.vcm)=0.65 v(xchannel.vpr)=0.2 v(xchannel.xbias.st)=0
.nodeset v(xchannel.fep)=0.65 v(xchannel.fen)=0.65

* the notch's floating nodes have no dc path, so they start at vcm with every capacitor empty
.ic v(xchannel.xnotch.xbandpass.vgp)=0.65 v(xchannel.xnotch.xbandpass.vgn)=0.65
.ic v(xchannel.xnotch.xbandpass.xnetwork.flp)=0.65 v(xchannel.xnotch.xbandpass.xnetwork.fln)=0.65
.ic v(xchannel.xnotch.xbandpass.xnetwork.swp)=0.65 v(xchannel.xnotch.xbandpass.xnetwork.swn)=0.65
.ic v(xchannel.xnotch.xbandpass.xnetwork.ibp)=0.65 v(xchannel.xnotch.xbandpass.xnetwork.ibn)=0.65
.ic v(xchannel.xnotch.xbandpass.xnetwork.ltp)=0.65 v(xchannel.xnotch.xbandpass.xnetwork.ltn)=0.65
.ic v(xchannel.xnotch.xbandpass.xnetwork.lbp)=0.65 v(xchannel.xnotch.xbandpass.xnetwork.lbn)=0.65
.ic v(xchannel.xnotch.xsummer.vgp)=0.65 v(xchannel.xnotch.xsummer.vgn)=0.65
.ic v(xchannel.xnotch.xsummer.xnetwork.topp)=0.65 v(xchannel.xnotch.xsummer.xnetwork.topn)=0.65
.ic v(xchannel.xnotch.xsummer.xnetwork.bxp)=0.65 v(xchannel.xnotch.xsummer.xnetwork.bxn)=0.65
.ic v(xchannel.xnotch.xsummer.xnetwork.bbp)=0.65 v(xchannel.xnotch.xsummer.xnetwork.bbn)=0.65
.ic v(xchannel.xnotch.xsummer.xnetwork.bdp)=0.65 v(xchannel.xnotch.xsummer.xnetwork.bdn)=0.65
