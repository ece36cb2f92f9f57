band-pass op-amp loop gain in its charge-transfer configuration, hold and transfer phases
.include ../spice/bandpass.spice
.include ../spice/summer.spice

vsupply vdd 0 {vdd}

* bias block; the front-end sink is returned to the supply
xbias vdd 0 vdd ib_bp ib_sum vcm vpr bias
.nodeset v(xbias.n1)=0.55 v(xbias.p1)=1.1 v(vcm)=0.65 v(vpr)=0.2 v(xbias.st)=0

* front-end output held at vcm
vfep xp vcm 0
vfen xn vcm 0

* phases as DC levels, transfer phase first
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

xnetwork vdd 0 xp xn bpp bpn vgp vgn vcm phi1 phi1b phi2 phi2b bandpass_network
vtp gp vgp dc 0 ac 0
vtn gn vgn dc 0 ac 0
itp 0 gp dc 0 ac 0
itn 0 gn dc 0 ac 0

* common-mode break at the op-amp outputs, whose common-mode sense stays on the amplifier side
vzp otap bpp dc 0 ac 0
vzn otan bpn dc 0 ac 0
izp 0 bpp dc 0 ac 0
izn 0 bpn dc 0 ac 0
xota vdd 0 gn gp otap otan ib_bp vcm sc_ota

* the summer is the band-pass load in phi2
xsummer vdd 0 xp xn bpp bpn outp outn ib_sum vcm phi1 phi1b phi2 phi2b summer
cloadp outp 0 2p
cloadn outn 0 2p

* the op-amp inputs and floating nodes have no DC path through capacitors; 1 TOhm sets their
* operating point and is far above the capacitive impedances at the loop's crossover
rdcp vgp vcm 1e12
rdcn vgn vcm 1e12
rflp xnetwork.flp vcm 1e12
rfln xnetwork.fln vcm 1e12
rsump xsummer.vgp vcm 1e12
rsumn xsummer.vgn vcm 1e12

.control
set sat_devices = ( m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt m.xota.xm5.msky130_fd_pr__nfet_01v8 m.xota.xm6.msky130_fd_pr__nfet_01v8 m.xota.xm7.msky130_fd_pr__nfet_01v8 m.xota.xm8.msky130_fd_pr__nfet_01v8 m.xota.xm9.msky130_fd_pr__pfet_01v8_lvt m.xota.xm10.msky130_fd_pr__pfet_01v8_lvt m.xota.xm11.msky130_fd_pr__pfet_01v8_lvt m.xota.xm12.msky130_fd_pr__pfet_01v8_lvt m.xota.xm13.msky130_fd_pr__pfet_01v8_lvt m.xota.xm14.msky130_fd_pr__pfet_01v8_lvt m.xota.xm15.msky130_fd_pr__pfet_01v8_lvt m.xota.xm16.msky130_fd_pr__pfet_01v8_lvt m.xota.xm17.msky130_fd_pr__pfet_01v8_lvt m.xota.xm18.msky130_fd_pr__pfet_01v8_lvt m.xota.xm20.msky130_fd_pr__pfet_01v8_lvt m.xota.xm23.msky130_fd_pr__nfet_01v8 )
op
.include lib/sat_margin.sp
set sat_margin_mv = "$&sat_margin_mv"
let supply = v(vdd)
set supply = "$&supply"

foreach phase 2 1
  if $phase = 1
    alter vphi1 dc = $supply
    alter vphi1b dc = 0
    alter vphi2 dc = 0
    alter vphi2b dc = $supply
  end

  * differential loop, voltage injection
  alter @vtp[acmag] = 0.5
  alter @vtn[acmag] = 0.5
  alter @vtn[acphase] = 180
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @izp[acmag] = 0
  alter @izn[acmag] = 0
  ac dec 20 10 1e8
  set voltage_plot = $curplot
  let tv = -(v(vgp) - v(vgn))/(v(gp) - v(gn))

  * differential loop, current injection on the amplifier side of the input break
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  alter @itn[acphase] = 180
  ac dec 20 10 1e8
  let ti = (i(vtp) - i(vtn))/(1 - i(vtp) + i(vtn))
  let tv = {$voltage_plot}.tv
  .include lib/middlebrook.sp
  .include lib/margin.sp
  set pm_phase$phase = "$&margin_deg"
  set ugf_phase$phase = "$&margin_hz"
  let gain_low = db(loop_gain[0])
  set gain_phase$phase = "$&gain_low"

  * common-mode loop, by current injection alone: voltage injection does not open a loop whose
  * sense sits on the amplifier side of the break, and the op-amp's output resistance is far
  * above the network's impedance at the crossover, so the current ratio is the return ratio
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @izp[acmag] = 1
  alter @izn[acmag] = 1
  ac dec 20 10 1e8
  let loop_gain = -(i(vzp) + i(vzn))/(2 + i(vzp) + i(vzn))
  .include lib/margin.sp
  set cm_phase$phase = "$&margin_deg"
  set cm_ugf_phase$phase = "$&margin_hz"
end

compose smallest_values values $pm_phase1 $pm_phase2
let smallest_count = 2
.include lib/smallest.sp
let pm_deg = smallest_value
compose smallest_values values $cm_phase1 $cm_phase2
.include lib/smallest.sp
let cm_pm_deg = smallest_value

echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "pm_phi1_deg = $pm_phase1"
echo "pm_phi2_deg = $pm_phase2"
echo "cm_pm_phi1_deg = $cm_phase1"
echo "cm_pm_phi2_deg = $cm_phase2"
echo "ugf_phi1_hz = $ugf_phase1"
echo "ugf_phi2_hz = $ugf_phase2"
echo "cm_ugf_phi1_hz = $cm_ugf_phase1"
echo "cm_ugf_phi2_hz = $cm_ugf_phase2"
echo "loop_gain_phi2_db = $gain_phase2"
echo "sat_margin_mv = $sat_margin_mv"

* margins with the op-amp output held at either sign of the largest swing in the channel, both phases
set swing_levels = ( -200 200 )
set swing_source = vtp
set swing_output = "v(bpp) - v(bpn)"
set swing_span = 0.02
foreach phase 1 2
  if $phase = 2
    alter vphi1 dc = 0
    alter vphi1b dc = $supply
    alter vphi2 dc = $supply
    alter vphi2b dc = 0
  end
  .include lib/sat_swing.sp
  set swing_phase$phase = "$&sat_swing_margin_mv"
end
* compose would read a list of negative margins as one difference
let sat_swing_margin_mv = $swing_phase1
if $swing_phase2 < sat_swing_margin_mv
  let sat_swing_margin_mv = $swing_phase2
end
echo "sat_swing_margin_mv = $&sat_swing_margin_mv"
.endc
.end
