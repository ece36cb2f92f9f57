the baseline pair with its tones swapped
vin1 in1 0 sin(0 1m 10)
vin2 in in1 sin(0 1m 50)
bout out 0 v = 5m*exp(-time/0.32) + 0.3m*sin(2*pi*10*time + 0.4) + 100m*sin(2*pi*50*time + 1.1)
rout out 0 1k
.control
tran 10u 0.3201 0 10u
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
