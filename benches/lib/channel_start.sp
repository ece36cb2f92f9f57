* starting point of the channel instance xchannel
* the bias loop needs a guess to converge at ss_cold
.nodeset v(xchannel.xbias.n1)=0.55 v(xchannel.xbias.p1)=1.1 v(xchannel.vcm)=0.65 v(xchannel.vpr)=0.2 v(xchannel.xbias.st)=0
.nodeset v(xchannel.fep)=0.65 v(xchannel.fen)=0.65

* the notch's floating nodes have no dc path, so they start at vcm with every capacitor empty
.ic v(xchannel.xnotch.xbandpass_vgp)=0.65 v(xchannel.xnotch.xbandpass_vgn)=0.65
.ic v(xchannel.xnotch.xbandpass_xnetwork_flp)=0.65 v(xchannel.xnotch.xbandpass_xnetwork_fln)=0.65
.ic v(xchannel.xnotch.xbandpass_xnetwork_swp)=0.65 v(xchannel.xnotch.xbandpass_xnetwork_swn)=0.65
.ic v(xchannel.xnotch.xbandpass_xnetwork_ibp)=0.65 v(xchannel.xnotch.xbandpass_xnetwork_ibn)=0.65
.ic v(xchannel.xnotch.xbandpass_xnetwork_ltp)=0.65 v(xchannel.xnotch.xbandpass_xnetwork_ltn)=0.65
.ic v(xchannel.xnotch.xbandpass_xnetwork_lbp)=0.65 v(xchannel.xnotch.xbandpass_xnetwork_lbn)=0.65
.ic v(xchannel.xnotch.xsummer_vgp)=0.65 v(xchannel.xnotch.xsummer_vgn)=0.65
.ic v(xchannel.xnotch.xsummer_xnetwork_topp)=0.65 v(xchannel.xnotch.xsummer_xnetwork_topn)=0.65
.ic v(xchannel.xnotch.xsummer_xnetwork_bxp)=0.65 v(xchannel.xnotch.xsummer_xnetwork_bxn)=0.65
.ic v(xchannel.xnotch.xsummer_xnetwork_bbp)=0.65 v(xchannel.xnotch.xsummer_xnetwork_bbn)=0.65
.ic v(xchannel.xnotch.xsummer_xnetwork_bdp)=0.65 v(xchannel.xnotch.xsummer_xnetwork_bdn)=0.65

* the front end at rest: inputs near vcm, both resets open; without it the operating point of
* the mode-switch deck failed at ff_hot, gmin and source stepping alike
.nodeset v(xchannel.xfrontend.xcore.gp)=0.65 v(xchannel.xfrontend.xcore.gn)=0.65
.nodeset v(xchannel.xfrontend.xcore.cm_rst)=0 v(xchannel.xfrontend.xcore.cm_rstb)=1.6 v(xchannel.xfrontend.xcore.rst)=0 v(xchannel.xfrontend.xcore.rstb)=1.6
.nodeset v(xchannel.xfrontend.xcore.xdetect.hi)=1.6 v(xchannel.xfrontend.xcore.xdetect.lo)=1.6 v(xchannel.xfrontend.xcore.xdetect.trig)=0
.nodeset v(xchannel.xfrontend.xcore.xswing.sw)=0 v(xchannel.xfrontend.xcore.xswing.ok)=1.6 v(xchannel.xfrontend.xcore.xswing.over)=0
