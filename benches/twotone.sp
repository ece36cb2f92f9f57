whole channel, 10 Hz and a mains tone at 1 mV each, gain and mains rejection
.include ../spice/rosnotch.spice

* the mains tone follows the clock, 60 Hz at 2400; vnotch only carries notch_hz to the control code
.param fclk=2000 notch_hz={fclk/40}
vnotch notch_probe 0 {notch_hz}

vsupply vdd 0 {vdd}
xchannel vdd 0 inp inn clk outp outn rosnotch

* electrodes, each tone 1 mV differential about vdd/2
vcommon common 0 {vdd/2}
vp10 p10 common sin(0 0.5m 10)
vpmains sp p10 sin(0 0.5m {notch_hz})
vn10 n10 common sin(0 -0.5m 10)
vnmains sn n10 sin(0 -0.5m {notch_hz})
rep sp inp 51k
cep sp inp 47n
ren sn inn 51k
cen sn inn 47n

vclock source 0 pulse(0 {vdd} {0.5/fclk} 20n 20n {0.5/fclk - 20n} {1/fclk})
rclock source clk 1k

cloadp outp 0 2p
cloadn outn 0 2p

.include lib/channel_start.sp
.include lib/clocked_tolerances.sp

.control
save outp outn sp sn vsupply#branch
* the output is held between clock updates, so 10 us steps resolve the tones and the clock edges add their own points
* the run ends 0.1 ms past the window, because its last point can fall a rounding error short of the stop time
tran 10u 0.2201 0 10u

let tone_out = v(outp) - v(outn)
let tone_in = v(sp) - v(sn)
* one 10 Hz period once the notch has settled: the 10 Hz tone evenly weighted, where the
* high-pass baseline costs about 0.05 dB, and the mains tone Hann-weighted, so that the
* baseline's slope stays out of its residual
let quad_from = 0.12
let quad_to = 0.22
let tone_hz = 10
set quad_flat
.include lib/tone_gain.sp
unset quad_flat
let gain_db = tone_gain_db
let tone_hz = @vnotch[dc]
.include lib/tone_gain.sp
let rejection_db = gain_db - tone_gain_db
echo "gain_db = $&gain_db"
echo "rejection_db = $&rejection_db"

meas tran supply_avg avg vsupply#branch from=0.12 to=0.22
let idd_ua = -1e6*supply_avg
echo "idd_ua = $&idd_ua"
.endc
.end
