a 10 Hz and a 150 Hz tone, the second 3.1 dB lower at the output
vin1 in1 0 sin(0 1m 10)
vin2 in in1 sin(0 1m 150)
vout1 out1 0 sin(-5m 100m 10 0 0 20)
vout2 out out1 sin(0 70m 150 0 0 -40)
.control
tran 20u 0.32
let tone_out = v(out)
let tone_in = v(in)
let quad_from = 0.12
let quad_to = 0.32
let tone_hz = 10
.include ../../../benches/lib/tone_gain.sp
let gain_low_db = tone_gain_db
let tone_hz = 150
.include ../../../benches/lib/tone_gain.sp
let gain_high_db = tone_gain_db
let edge_db = gain_high_db - gain_low_db
echo "edge_db = $&edge_db"
.endc
.end
