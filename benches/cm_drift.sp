front-end 10 Hz gain and reset firings under a drift of both electrodes' half-cell potentials
.include ../spice/frontend.spice

.param rate=0
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* electrodes: the body floats, with 1 nF to the patch's ground, the most that a body shows,
* and 100 GOhm of leakage; both half-cells ramp together, each in series with 51 kOhm parallel
* 47 nF, and carry half of a 1 mV 10 Hz tone
cbody body 0 1n
rbody body 0 100G
vhp hp body dc 0 pwl(0 0 1 {rate})
vhn hn body dc 0 pwl(0 0 1 {rate})
vsp sp hp dc 0 sin(0 0.5m 10)
vsn sn hn dc 0 sin(0 -0.5m 10)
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
.save v(outp) v(outn) v(sp) v(sn) v(hp) v(hn) v(vdd) v(vcm) v(xfe.xcore.rst) v(xfe.xcore.gp) v(xfe.xcore.gn)

.control
set gains = ( )
set firings = ( )
foreach value 0 0.05 0.5 -0.5
  alterparam rate = $value
  reset
  tran 0.1m 0.6 0 0.1m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(hp) - v(sn) + v(hn)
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
  let gate_error_max = vecmax(abs(gate_error))
  echo "drift $value V/s: gain $&tone_gain_db dB, $&pulse_count resets, gate common mode within $&gate_error_max mV of vcm"
end

echo "reset_firings_slow = $firings[2]"
compose shift_values values $firings[3] $firings[4]
let shift_count = 2
let shift_reference = 0
.include lib/largest_shift.sp
echo "reset_firings_fast = $&shift_largest"

compose shift_values values $gains[2] $gains[3] $gains[4]
let shift_count = 3
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "drift_shift_db = $&shift_largest"
.endc
.end
