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
vcmtest vcmota vcm dc 0 ac 0
xota vdd 0 gn gp bpp bpn ib_bp vcmota sc_ota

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
.include lib/saturation.sp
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
  alter @vcmtest[acmag] = 0
  ac dec 20 10 1e8
  set voltage_plot = $curplot
  let vin = v(gp) - v(gn)
  let vout = v(vgp) - v(vgn)

  * differential loop, current injection
  alter @vtp[acmag] = 0
  alter @vtn[acmag] = 0
  alter @itp[acmag] = 0.5
  alter @itn[acmag] = 0.5
  alter @itn[acphase] = 180
  ac dec 20 10 1e8
  let tian_vin = {$voltage_plot}.vin
  let tian_vout = {$voltage_plot}.vout
  let tian_iout = i(vtn) - i(vtp)
  .include lib/tian.sp
  .include lib/margin.sp
  set pm_phase$phase = "$&margin_deg"
  set ugf_phase$phase = "$&margin_hz"
  let gain_low = db(loop_gain[0])
  set gain_phase$phase = "$&gain_low"

  * common-mode loop through the op-amp's vcm pin
  alter @itp[acmag] = 0
  alter @itn[acmag] = 0
  alter @vcmtest[acmag] = 1
  ac dec 20 10 1e8
  let cm_closed = (v(bpp) + v(bpn))/2
  .include lib/cmloop.sp
  .include lib/margin.sp
  set cm_phase$phase = "$&margin_deg"
end

let worst_first = $pm_phase1
let worst_second = $pm_phase2
.include lib/worst.sp
let pm_deg = worst
let worst_first = $cm_phase1
let worst_second = $cm_phase2
.include lib/worst.sp
let cm_pm_deg = worst

echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "pm_phi1_deg = $pm_phase1"
echo "pm_phi2_deg = $pm_phase2"
echo "cm_pm_phi1_deg = $cm_phase1"
echo "cm_pm_phi2_deg = $cm_phase2"
echo "ugf_phi1_hz = $ugf_phase1"
echo "ugf_phi2_hz = $ugf_phase2"
echo "loop_gain_phi2_db = $gain_phase2"
echo "sat_margin_mv = $sat_margin_mv"
.endc
.end
