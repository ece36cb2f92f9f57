whole channel, 10 Hz and 50 Hz at 1 mV each, input and output waveforms for the datasheet
.include ../spice/rosnotch.spice

vsupply vdd 0 {vdd}
xchannel vdd 0 inp inn clk outp outn rosnotch

* electrodes, each tone 1 mV differential about vdd/2
vcommon common 0 {vdd/2}
vp10 p10 common sin(0 0.5m 10)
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

.include ../benches/lib/channel_start.sp

.control
save outp outn sp sn
tran 10u 0.3201 0 10u

let tone_in = v(sp) - v(sn)
let tone_out = v(outp) - v(outn)
linearize tone_in tone_out
set wr_singlescale
set wr_vecnames
wrdata twotone_wave.dat tone_in tone_out
let wave_points = length(tone_out)
echo "wave_points = $&wave_points"
.endc
.end
