front-end loop gain, high-pass corner and saturation margins
.include ../spice/frontend.spice

.param vin_cm={vdd/2}
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn otap otan ib_fe vcm vpr frontend_core

* loop break at the amplifier outputs, for voltage and current injection
vzp otap outp dc 0 ac 0
vzn otan outn dc 0 ac 0
izp 0 outp dc 0 ac 0
izn 0 outn dc 0 ac 0

* electrodes
vsp sp 0 {vin_cm} ac 0
vsn sn 0 {vin_cm} ac 0
rep sp ep 51k
cep sp ep 47n
ren sn en 51k
cen sn en 47n

* notch core inputs, held in phi1
.include lib/sampling_load.sp
xloadp outp vcm load load_b vdd 0 sampling_load
xloadn outn vcm load load_b vdd 0 sampling_load
vload load 0 {vdd}
vload_b load_b 0 0

* ibias loads of the two notch op-amps, diode-connected as at their inputs
xdbp ib_bp ib_bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.include lib/fe_nodeset.sp

.control
op
.include lib/sat_devices.sp
.include lib/sat_margin.sp
echo "sat_margin_mv = $&sat_margin_mv"

* both loops with the notch inputs attached (phi1) and detached (phi2)
let supply = v(vdd)
set supply = "$&supply"
foreach state 1 2
  if $state = 2
    alter vload dc = 0
    alter vload_b dc = $supply
  end

  * differential loop
  alter @izp[acmag]=0
  alter @izn[acmag]=0
  alter @vzp[acmag]=1
  alter @vzn[acmag]=1
  alter @vzn[acphase]=180
  ac dec 20 1 1e7
  let tv = -(v(otap) - v(otan))/(v(outp) - v(outn))
  set tv_plot = $curplot
  alter @vzp[acmag]=0
  alter @vzn[acmag]=0
  alter @izp[acmag]=1
  alter @izn[acmag]=1
  alter @izn[acphase]=180
  ac dec 20 1 1e7
  let ti = -(i(vzp) - i(vzn))/(2 + i(vzp) - i(vzn))
  let tv = {$tv_plot}.tv
  .include lib/middlebrook.sp
  .include lib/margin.sp
  set pm_state$state = "$&margin_deg"
  set ugf_state$state = "$&margin_hz"

  * common-mode loop, by current injection alone: the common-mode sense sits on the amplifier
  * side of the break, so voltage injection does not open it, and the amplifier output impedance
  * is far above that of the load at the crossover, so the current ratio is the return ratio
  alter @izn[acphase]=0
  ac dec 20 1 1e7
  let loop_gain = -(i(vzp) + i(vzn))/(2 + i(vzp) + i(vzn))
  .include lib/margin.sp
  set cm_state$state = "$&margin_deg"
  set cm_ugf_state$state = "$&margin_hz"
end

compose smallest_values values $pm_state1 $pm_state2
let smallest_count = 2
.include lib/smallest.sp
let pm_deg = smallest_value
compose smallest_values values $cm_state1 $cm_state2
.include lib/smallest.sp
let cm_pm_deg = smallest_value
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "pm_phi1_deg = $pm_state1"
echo "pm_phi2_deg = $pm_state2"
echo "cm_pm_phi1_deg = $cm_state1"
echo "cm_pm_phi2_deg = $cm_state2"
echo "ugf_phi1_hz = $ugf_state1"
echo "ugf_phi2_hz = $ugf_state2"
echo "cm_ugf_phi1_hz = $cm_ugf_state1"
echo "cm_ugf_phi2_hz = $cm_ugf_state2"

* closed-loop response with the notch inputs attached, as they are when the output is sampled
alter vload dc = $supply
alter vload_b dc = 0
alter @izp[acmag]=0
alter @izn[acmag]=0
alter @vsp[acmag]=0.5
alter @vsn[acmag]=0.5
alter @vsn[acphase]=180
ac dec 20 0.01 1e5
let response = v(outp) - v(outn)
let response_db = db(response)
meas ac passband_db max response_db
let corner_db = response_db - passband_db + 3
meas ac hp_hz when corner_db=0 rise=1
meas ac lp_hz when corner_db=0 fall=1
meas ac gain_10hz_db find response_db at=10
echo "hp_hz = $&hp_hz"
echo "lp_hz = $&lp_hz"
echo "gain_10hz_db = $&gain_10hz_db"
.endc
.end
