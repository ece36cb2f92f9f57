front-end 10 Hz gain after a 300 mV step of electrode offset of either sign
.include ../spice/frontend.spice

.param offset=0
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* 1 mV differential at 10 Hz; the positive electrode's offset steps at 50 ms, at a zero of the
* tone, so that it reaches the gates through the input capacitor and the front end has to recover
* by its own reset and common-mode path, as on a patch
vbody body 0 dc {vdd/2}
vsp sp mp dc 0 sin(0 0.5m 10)
vmp mp body dc 0 pwl(0 0 0.05 0 0.05001 {offset})
vsn sn body dc 0 sin(0 -0.5m 10)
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
.nodeset v(xfe.xcore.xswing.sw)=0
.save v(outp) v(outn) v(sp) v(sn) v(xfe.xcore.rstb)

* the reset closes on the step, and trapezoidal steps of 0.1 ms ring on its unity-gain loop
.option method=gear

.control
set gains = ( )
foreach value 0 0.3 -0.3
  alterparam offset = $value
  reset
  tran 0.1m 0.6501 0 0.1m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  let quad_from = 0.45
  let quad_to = 0.65
  .include lib/tone_gain.sp
  let gain_db = tone_gain_db
  meas tran reset_low_v min v(xfe.xcore.rstb) from=0.05
  echo "offset step $value V: gain $&gain_db dB from 0.4 s after it, reset line at least $&reset_low_v V"
  set gains = ( $gains $&gain_db )
end
* each value in parentheses, since compose reads a negative value after another as a difference
compose shift_values values ( $gains[2] ) ( $gains[3] )
let shift_count = 2
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "shift_db = $&shift_largest"
.endc
.end
