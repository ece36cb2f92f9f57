whole channel, 10 Hz gain at 1 mV and 5 mV peak with a 1 mV 50 Hz tone, saturation margins and op-amp swings
.include ../spice/rosnotch.spice

.param amplitude=1m
vsupply vdd 0 {vdd}
xchannel vdd 0 inp inn clk outp outn rosnotch

* electrodes, 10 Hz at amplitude and 50 Hz at 1 mV differential about vdd/2
vcommon common 0 {vdd/2}
vp10 p10 common sin(0 {amplitude/2} 10)
vp50 sp p10 sin(0 0.5m 50)
vn10 n10 common sin(0 {-amplitude/2} 10)
vn50 sn n10 sin(0 -0.5m 50)
rep sp inp 51k
cep sp inp 47n
ren sn inn 51k
cen sn inn 47n

vclock source 0 pulse(0 {vdd} 250u 20n 20n {250u - 20n} 500u)
rclock source clk 1k

cloadp outp 0 2p
cloadn outn 0 2p

.include lib/channel_start.sp

* the gain figures converge at ngspice's default tolerances; klu solves the two-tone's circuit
* a quarter faster
.options klu

.control
* front-end and bias devices under the channel instance
.include lib/sat_devices.sp
set channel_devices = ( )
foreach device $sat_devices
  strslice front $device 0 6
  strcmp not_frontend "$front" "m.xfe."
  if $not_frontend = 0
    strslice rest $device 6 1000
    set channel_devices = ( $channel_devices m.xchannel.xfrontend.xcore.$rest )
  else
    strslice rest $device 2 1000
    set channel_devices = ( $channel_devices m.xchannel.$rest )
  end
end
set sat_devices = ( $channel_devices )

* one 10 Hz period once the notch has settled, evenly weighted: the high-pass baseline costs
* about 0.05 dB of each gain and the same in both runs
let quad_from = 0.12
let quad_to = 0.22
set quad_flat
set gains = ( )
foreach value 1m 5m
  alterparam amplitude = $value
  reset

  * reset clears the save list
  save outp outn sp sn xchannel.xnotch.bpp xchannel.xnotch.bpn
  foreach device $sat_devices
    save @{$device}[vds] @{$device}[vdsat]
  end

  * 10 us steps resolve the held output, and the clock edges add their own points
  * the run ends 0.1 ms past the window, because its last point can fall a rounding error short of the stop time
  tran 10u 0.2201 0 10u
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  .include lib/tone_gain.sp
  echo "10 Hz gain at $value peak: $&tone_gain_db dB"
  set gains = ( $gains $&tone_gain_db )
end

let gain_1mv_db = $gains[1]
let gain_5mv_db = $gains[2]
let range_shift_db = gain_5mv_db - gain_1mv_db
echo "gain_1mv_db = $&gain_1mv_db"
echo "gain_5mv_db = $&gain_5mv_db"
echo "range_shift_db = $&range_shift_db"

* the 5 mV run only
let sat_from = quad_from
let sat_to = quad_to
.include lib/sat_window.sp
echo "frontend_sat_mv = $&sat_margin_mv"

* largest differential output of each op-amp, for the op-amp loop benches
let swing_inside = (time ge quad_from) and (time le quad_to)
let bandpass_swing = swing_inside*abs(v(xchannel.xnotch.bpp) - v(xchannel.xnotch.bpn))
let summer_swing = swing_inside*abs(v(outp) - v(outn))
let bandpass_swing_mv = 1000*vecmax(bandpass_swing)
let summer_swing_mv = 1000*vecmax(summer_swing)
echo "bandpass_swing_mv = $&bandpass_swing_mv"
echo "summer_swing_mv = $&summer_swing_mv"
.endc
.end
