whole channel, 10 Hz gain and 50 Hz rejection under a 300 mV electrode offset of either sign
.include ../spice/rosnotch.spice

.param offset=0
vsupply vdd 0 {vdd}
xchannel vdd 0 inp inn clk outp outn rosnotch

* electrodes, each tone 1 mV differential about vdd/2, offset on the positive electrode
vcommon common 0 {vdd/2}
voffset shifted common {offset}
vp10 p10 shifted sin(0 0.5m 10)
vp50 sp p10 sin(0 0.5m 50)
vn10 n10 common sin(0 -0.5m 10)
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

.control
save outp outn sp sn
set gains = ( )
foreach value 0 0.3 -0.3
  alterparam offset = $value
  reset
  tran 10u 0.3201 0 10u
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let quad_from = 0.12
  let quad_to = 0.32
  let tone_hz = 10
  .include lib/tone_gain.sp
  let gain_db = tone_gain_db
  let tone_hz = 50
  .include lib/tone_gain.sp
  let rejection_db = gain_db - tone_gain_db
  echo "offset $value V: gain $&gain_db dB, rejection $&rejection_db dB"
  set gains = ( $gains $&gain_db )
end
compose shift_values values $gains[2] $gains[3]
let shift_count = 2
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "shift_db = $&shift_largest"
.endc
.end
