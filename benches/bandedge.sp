whole channel, 150 Hz against 10 Hz
.include ../spice/rosnotch.spice

vsupply vdd 0 {vdd}
xchannel vdd 0 inp inn clk outp outn rosnotch

* electrodes, each tone 1 mV differential about vdd/2
vcommon common 0 {vdd/2}
vp10 p10 common sin(0 0.5m 10)
vp150 sp p10 sin(0 0.5m 150)
vn10 n10 common sin(0 -0.5m 10)
vn150 sn n10 sin(0 -0.5m 150)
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
save outp outn sp sn
* the run ends 0.1 ms past the window, because its last point can fall a rounding error short of the stop time
tran 10u 0.2201 0 10u

* one period of 10 Hz and fifteen of 150 Hz, once the notch has settled
let tone_out = v(outp) - v(outn)
let tone_in = v(sp) - v(sn)
let quad_from = 0.12
let quad_to = 0.22
let tone_hz = 10
set quad_flat
.include lib/tone_gain.sp
unset quad_flat
let gain_10hz_db = tone_gain_db
let tone_hz = 150
.include lib/tone_gain.sp
let edge_db = tone_gain_db - gain_10hz_db
echo "edge_db = $&edge_db"
.endc
.end
