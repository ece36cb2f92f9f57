* capacitively coupled front end, gain set by Cin/Cf = 215/2 units of 7 um x 7 um MIM
.subckt frontend vdd vss inp inn outp outn ibias vcm vpr
xcore vdd vss inp inn outp outn outp outn ibias vcm vpr frontend_core
.ends frontend

* otap and otan are the amplifier outputs, kept apart from outp and outn only so that
* a loop-gain bench can measure the current between them
.subckt frontend_core vdd vss inp inn outp outn otap otan ibias vcm vpr

* lead bias: each pad to vcm, which defines the potential of a floating body, so that a drift
* of the half-cells moves the body and not the pads; 50 MOhm keeps 0.5 V/s on 1 nF of body
* (0.5 nA) to 12.5 mV at the pads, linear over the offset and mains that the pads carry
xlbp inp vcm vss lead_bias
xlbn inn vcm vss lead_bias

* input and feedback capacitors, top plates on the amplifier inputs
xcinp gp inp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=215 m=215
xcinn gn inn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=215 m=215
xcfp gp outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=2 m=2
xcfn gn outp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=2 m=2

* pseudo-resistors across the feedback capacitors
xprp gp outn vpr vcm vss vdd copyp pseudo_res
xprn gn outp vpr vcm vss vdd copyn pseudo_res

xota vdd vss gp gn otap otan ibias vcm fe_ota

* input reset: while the gates leave the detector's window, a switch shorts each feedback capacitor
xdetect vdd vss gp gn vcm vpr cm_rst cm_rstb cm_detect

xreset gp gn outn outp rst rstb vcm vss copyp copyn input_reset

* outputs standing near opposite rails close the reset too, since an electrode step of a few
* tens of mV saturates the amplifier without moving the gates out of the detector's window
xswing vdd vss outp outn vpr cm_rstb rst rstb swing_detect

* load that sets the closed-loop bandwidth near 6 to 8 kHz at tt
* sized for the common-mode loop in phi2, when the notch inputs leave the outputs unloaded
xclp outp vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=30 m=30
xcln outn vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=30 m=30

* estimated wire loads: input routing with the MIM bottom plates, amplifier inputs,
* outputs, and 0.3 fF of coupling between each input and its feedback output
cwip inp vss 0.5p
cwin inn vss 0.5p
cwgp gp vss 20f
cwgn gn vss 20f
cwop outp vss 40f
cwon outn vss 40f
cwfp gp outn 0.3f
cwfn gn outp 0.3f
.ends frontend_core

* 50 MOhm of res_high_po as twenty series units of 2.5 mm; one 50 mm device gives NaN in the
* noise analysis above a few kHz
.subckt lead_bias a b vss
xr1 a s1 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr2 s1 s2 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr3 s2 s3 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr4 s3 s4 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr5 s4 s5 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr6 s5 s6 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr7 s6 s7 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr8 s7 s8 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr9 s8 s9 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr10 s9 s10 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr11 s10 s11 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr12 s11 s12 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr13 s12 s13 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr14 s13 s14 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr15 s14 s15 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr16 s15 s16 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr17 s16 s17 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr18 s17 s18 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr19 s18 s19 vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
xr20 s19 b vss sky130_fd_pr__res_high_po W=0.35 L=2500 mult=1
.ends lead_bias
