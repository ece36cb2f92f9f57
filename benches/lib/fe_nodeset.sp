* starting guess for the bias loop; without it the operating point can fail at ss_cold
.nodeset v(xbias.n1)=0.55 v(xbias.p1)=1.1 v(vcm)=0.65 v(vpr)=0.2 v(xbias.st)=0
.nodeset v(outp)=0.65 v(outn)=0.65
