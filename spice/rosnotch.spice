* rosnotch channel: front end, switched-capacitor notch, bias and clock generator
.include frontend.spice
.include notch_core.spice

.subckt rosnotch vdd vss inp inn clk outp outn
xbias vdd vss ib_fe ib_bp ib_sum vcm vpr bias
xfrontend vdd vss inp inn fep fen ib_fe vcm vpr frontend
xnotch vdd vss fep fen outp outn ib_bp ib_sum vcm phi1 phi1b phi2 phi2b notch_core
xclock vdd vss clk phi1 phi1b phi2 phi2b clkgen

* estimated wire loads, about 0.1 fF/um of metal over substrate
* front-end outputs to both notch stages, 300 um
cwfep fep vss 30f
cwfen fen vss 30f
* phase lines along the notch core, 500 um each
cwphi1 phi1 vss 50f
cwphi1b phi1b vss 50f
cwphi2 phi2 vss 50f
cwphi2b phi2b vss 50f
* bias lines, vcm to all three op-amps
cwvcm vcm vss 60f
cwvpr vpr vss 20f
cwibfe ib_fe vss 20f
cwibbp ib_bp vss 30f
cwibsum ib_sum vss 30f
* clock pad to the generator
cwclk clk vss 30f
.ends rosnotch
