* capacitively coupled front end, gain set by Cin/Cf = 215/2 units of 7 um x 7 um MIM
.subckt frontend vdd vss inp inn outp outn ibias vcm vpr
xcore vdd vss inp inn outp outn outp outn ibias vcm vpr frontend_core
.ends frontend

* otap and otan are the amplifier outputs, kept apart from outp and outn only so that
* a loop-gain bench can measure the current between them
.subckt frontend_core vdd vss inp inn outp outn otap otan ibias vcm vpr

* input and feedback capacitors, top plates on the amplifier inputs
xcinp gp inp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=215 m=215
xcinn gn inn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=215 m=215
xcfp gp outn sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=2 m=2
xcfn gn outp sky130_fd_pr__cap_mim_m3_1 W=7 L=7 mult=2 m=2

* pseudo-resistors across the feedback capacitors
xprp gp outn vpr vcm vss vdd pseudo_res
xprn gn outp vpr vcm vss vdd pseudo_res

xota vdd vss gp gn otap otan ibias vcm fe_ota

* input reset: while the gates leave the detector's window, a switch shorts each feedback capacitor
xdetect vdd vss gp gn vcm vpr cm_rst cm_rstb cm_detect

* common-mode restoring currents, equal into both inputs, for electrode drift inside the window
xrestore vdd vss gp gn vcm vpr cm_restore
xreset gp gn outn outp rst rstb vcm vss input_reset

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
