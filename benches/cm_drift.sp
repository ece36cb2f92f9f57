front-end 10 Hz gain and reset firings under a common-mode ramp on both electrodes
.include ../spice/frontend.spice

* each ramp starts with a 30 mV step, so that the inputs meet the restoring path's dead band
* within a few hundred ms; the pseudo-resistors alone restore about 1.5 mV/s
.param rate=0
.param lead={rate == 0 ? 0 : 0.03}
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* 1 mV differential at 10 Hz, the common mode in series with both electrodes
vcmin cm 0 dc {vdd/2} pwl(0 {vdd/2} 1m {vdd/2 + lead} 1 {vdd/2 + lead + rate})
vsp sp cm dc 0 sin(0 0.5m 10)
vsn sn cm dc 0 sin(0 -0.5m 10)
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
xdbp ib_bp ib_bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.include lib/fe_nodeset.sp
.nodeset v(xfe.xcore.xdetect.hi)={vdd} v(xfe.xcore.xdetect.lo)={vdd} v(xfe.xcore.rstb)={vdd} v(xfe.xcore.rst)=0
.save v(outp) v(outn) v(sp) v(sn) v(vdd) v(vcm) v(xfe.xcore.rst) v(xfe.xcore.gp) v(xfe.xcore.gn)

.control
set gains = ( )
set firings = ( )
foreach value 0 0.05 0.5
  alterparam rate = $value
  reset
  tran 0.1m 0.6 0 0.1m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  let quad_from = 0.4
  let quad_to = 0.6
  .include lib/tone_gain.sp
  set gains = ( $gains $&tone_gain_db )

  let pulse_signal = v(xfe.xcore.rst)
  let pulse_level = v(vdd)/2
  let pulse_sense = 1
  .include lib/pulse_count.sp
  set firings = ( $firings $&pulse_count )

  let gate_error = 1000*((v(xfe.xcore.gp) + v(xfe.xcore.gn))/2 - v(vcm))
  let gate_error_max = vecmax(gate_error)
  echo "ramp $value V/s: gain $&tone_gain_db dB, $&pulse_count resets, gate common mode at most $&gate_error_max mV"
end

echo "reset_firings_slow = $firings[2]"
echo "reset_firings_fast = $firings[3]"
compose shift_values values $gains[2] $gains[3]
let shift_count = 2
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "drift_shift_db = $&shift_largest"
.endc
.end
