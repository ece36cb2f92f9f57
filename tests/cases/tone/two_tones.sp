two tones of known gain, 40 dB at 10 Hz and 9.54 dB at 50 Hz, on an offset
vin1 in1 0 sin(0 1m 10)
vin2 in in1 sin(0 1m 50)
vout1 out1 0 sin(20m 100m 10 0 0 0)
vout2 out out1 sin(0 3m 50 0 0 0)
.control
tran 50u 0.32
let tone_out = v(out)
let tone_in = v(in)
let quad_from = 0.12
let quad_to = 0.32
let tone_hz = 10
.include ../../../benches/lib/tone_gain.sp
let gain_low_db = tone_gain_db
let tone_hz = 50
.include ../../../benches/lib/tone_gain.sp
let gain_high_db = tone_gain_db
let rejection_db = gain_low_db - gain_high_db
echo "gain_db = $&gain_low_db"
echo "rejection_db = $&rejection_db"
.endc
.end
