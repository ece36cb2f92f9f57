sc_ota open-loop differential gain at 0.1 Hz, biased from the bias block
vsupply vdd 0 {vdd}

* bias block; the front-end sink is returned to the supply
xbias vdd 0 vdd ib_bp ib_sum vcm vpr bias
.nodeset v(xbias.n1)=0.55 v(xbias.p1)=1.1 v(vcm)=0.65 v(vpr)=0.2 v(xbias.st)=0
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

* each output returns to the opposite-sense input through 1 TOhm, which fixes the operating
* point at vcm; 1 F holds both inputs at AC, so the drive reaches the op-amp open-loop
xota vdd 0 inp inn outp outn ib_bp vcm sc_ota
rfbp outp inn 1e12
rfbn outn inp 1e12
chold inn vcm 1
cdrive inp drive 1
vdrive drive vcm dc 0 ac 1

.control
op
let output_cm = (v(outp) + v(outn))/2 - v(vcm)
echo "output common mode from vcm: $&output_cm V"
ac lin 1 0.1 0.1
let gain = mag(v(outp) - v(outn))
echo "opamp_gain = $&gain"
.endc
.end
