front-end 10 Hz gain recovery after a step on one electrode that overloads the amplifier, 20 mV to 300 mV
.include ../spice/frontend.spice

.param step=0.3 tone=0.5m mains=0
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* 1 mV differential at 10 Hz; the positive electrode steps at 0.5 s, at a zero of the tone
vbody body 0 dc {vdd/2} sin({vdd/2} {mains} 50)
vsp sp mp dc 0 sin(0 {tone} 10)
vmp mp body dc 0 pwl(0 0 0.5 0 0.50001 {step})
vsn sn body dc 0 sin(0 {-tone} 10)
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
.save v(outp) v(outn) v(sp) v(sn) v(vdd) v(xfe.xcore.rstb) v(xfe.xcore.gp) v(xfe.xcore.gn)

* while the reset is closed the amplifier is a unity-gain loop near 0.6 MHz, on which
* trapezoidal steps of 0.1 ms ring and leave the outputs up to 0.5 V apart at the release
.option method=gear

.control
op
let half_supply_v = v(vdd)/2
set half_supply = "$&half_supply_v"

* a normal signal must leave the reset open: 5 mV peak, 0.5 V peak at the outputs, under
* 100 mV of 50 Hz common mode
alterparam step = 0
alterparam tone = 2.5m
alterparam mains = 0.1
reset
tran 0.1m 0.6 0 0.1m
let reset_quiet = 0
meas tran normal_reset_min_v min v(xfe.xcore.rstb)
let reset_quiet = normal_reset_min_v gt $half_supply
set quiet = "$&reset_quiet"
echo "normal signal: reset line at least $&normal_reset_min_v V"
alterparam tone = 0.5m
alterparam mains = 0

set recoveries = ( )
* the small steps stay inside the single-input window of cm_detect
foreach value 0.3 -0.3 0.05 -0.05 0.02 -0.02
  alterparam step = $value
  reset
  * only the 10 Hz gain is read from these runs, in 0.2 s windows, so 1 ms steps (100 a
  * period) are enough
  tran 1m 10.55 0 1m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  let quad_from = 0.2
  let quad_to = 0.5
  .include lib/tone_gain.sp
  let plain_db = tone_gain_db

  * two periods a window, for 10 s after the step
  let recovery_from = 0.5
  let recovery_window = 0.2
  let recovery_count = 50
  let recovery_reference = plain_db
  let recovery_db = 1
  .include lib/tone_recovery.sp
  meas tran reset_low_v min v(xfe.xcore.rstb) from=0.5
  if reset_low_v lt $half_supply
    meas tran released_at when v(xfe.xcore.rstb)=$half_supply rise=last
    let reset_s = released_at - 0.5
    echo "step $value V: gain $&plain_db dB before it, reset released after $&reset_s s, gain back within 1 dB after $&recovery_s s"
  else
    echo "step $value V: gain $&plain_db dB before it, reset never closed, gain back within 1 dB after $&recovery_s s"
  end
  set recoveries = ( $recoveries $&recovery_s )
end

compose shift_values values $recoveries
let shift_count = 6
let shift_reference = 0
.include lib/largest_shift.sp
if $quiet = 0
  echo "Error: the reset closed on a normal signal"
  unlet shift_largest
end
echo "overload_recovery_s = $&shift_largest"
.endc
.end
