* starting guess for the bias loop; without it the operating point can fail at ss_cold
.nodeset v(xbias.n1)=0.55 v(xbias.p1)=1.1 v(vcm)=0.65 v(vpr)=0.2 v(xbias.st)=0
.nodeset v(outp)=0.65 v(outn)=0.65

* front end at rest: gates near vcm, both resets open
* gmin stepping pulls the gates to ground, where the reset fires, and in some mismatch samples
* it finds no way back to this state
.nodeset v(xfe.xcore.gp)=0.65 v(xfe.xcore.gn)=0.65
.nodeset v(xfe.xcore.cm_rst)=0 v(xfe.xcore.cm_rstb)=1.6 v(xfe.xcore.rst)=0 v(xfe.xcore.rstb)=1.6
.nodeset v(xfe.xcore.xdetect.hi)=1.6 v(xfe.xcore.xdetect.lo)=1.6 v(xfe.xcore.xdetect.trig)=0
.nodeset v(xfe.xcore.xswing.sw)=0 v(xfe.xcore.xswing.ok)=1.6 v(xfe.xcore.xswing.over)=0
