whole channel, clock raised from 2 kHz to 2.4 kHz while running, time until 60 Hz rejection holds, and the 60 Hz mode's gain and rejection
.include ../spice/rosnotch.spice

* switch_at is a falling edge of the 2 kHz clock; vswitch only carries it to the control code
* the switch comes while the start-up transient of the notch still rings, the harder case
.param switch_at=0.02
vswitch switch_probe 0 {switch_at}

vsupply vdd 0 {vdd}
xchannel vdd 0 inp inn clk outp outn rosnotch

* electrodes, 10 Hz and 60 Hz at 1 mV each, differential about vdd/2
vcommon common 0 {vdd/2}
vp10 p10 common sin(0 0.5m 10)
vp60 sp p10 sin(0 0.5m 60)
vn10 n10 common sin(0 -0.5m 10)
vn60 sn n10 sin(0 -0.5m 60)
rep sp inp 51k
cep sp inp 47n
ren sn inn 51k
cen sn inn 47n

* one clock source in two parts: 2 kHz pulses that end on the falling edge at switch_at, then
* 2.4 kHz from a low half-period
vclock2000 clock_low 0 pulse(0 {vdd} 250u 20n 20n {250u - 20n} 500u {switch_at*2000})
vclock2400 source clock_low pulse(0 {vdd} {switch_at + 0.5/2400} 20n 20n {0.5/2400 - 20n} {1/2400})
rclock source clk 1k

cloadp outp 0 2p
cloadn outn 0 2p

.include lib/channel_start.sp
.include lib/clocked_tolerances.sp

.control
save outp outn sp sn
tran 10u 0.2201 0 10u

* windows of 0.1 s hold 6 periods of 60 Hz and one of 10 Hz, so the 10 Hz tone drops out of them
let tone_out = v(outp) - v(outn)
let tone_in = v(sp) - v(sn)
let switch_at = @vswitch[dc]
let settle_gain_hz = 10
let settle_hz = 60
let settle_db = 30
let settle_length = 0.1
let settle_step = 1/240
let settle_end = switch_at + 0.2
let settle_gain_from = settle_end - 0.2
let settle_gain_to = settle_end
.include lib/switch_settle.sp
echo "switch_settle_s = $&switch_settle_s"

* the 60 Hz mode once the notch has settled at 2.4 kHz, 0.1 s after the switch, windowed as in
* the two-tone bench: one 10 Hz period evenly weighted, six 60 Hz periods Hann-weighted
let quad_from = 0.12
let quad_to = 0.22
let tone_hz = 10
set quad_flat
.include lib/tone_gain.sp
unset quad_flat
let gain60_db = tone_gain_db
let tone_hz = 60
.include lib/tone_gain.sp
let rejection60_db = gain60_db - tone_gain_db
echo "gain60_db = $&gain60_db"
echo "rejection60_db = $&rejection60_db"
.endc
.end
