tone gain of a missing node
v1 a c sin(0 1 10)
v2 c 0 sin(0 1 50)
r1 a b 1k
r2 b 0 1k
.control
tran 0.1m 0.4 0 0.1m
let tone_out = v(nowhere)
let tone_hz = 10
let tone_in = v(a)
let quad_from = 0.2
let quad_to = 0.4
.include ../../../benches/lib/tone_gain.sp
echo "gain_db = $&tone_gain_db"
.endc
.end
