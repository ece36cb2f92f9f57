tone gain of a one-pole low-pass at 10 Hz, pole at 10 Hz
v1 a 0 sin(0 0.5 10)
r1 a b 1k
c1 b 0 15.915u
.control
tran 0.1m 1.2 0 0.1m
let tone_out = v(b)
let tone_hz = 10
let tone_in = v(a)
let quad_from = 1.0
let quad_to = 1.2
.include ../../../benches/lib/tone_gain.sp
echo "gain_db = $&tone_gain_db"
.endc
.end
