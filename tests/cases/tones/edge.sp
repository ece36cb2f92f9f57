a 10 Hz and a 150 Hz tone, the second 3.1 dB lower at the output
vin1 in1 0 sin(0 1m 10)
vin2 in in1 sin(0 1m 150)
vout1 out1 0 sin(-5m 100m 10 0 0 20)
vout2 out out1 sin(0 70m 150 0 0 -40)
.control
tran 20u 0.2
let tones_out = v(out)
let tones_in = v(in)
let tones_f1 = 10
let tones_f2 = 150
let quad_from = 0.1
let quad_to = 0.2
.include ../../../benches/lib/tones.sp
let edge_db = tones_gain2_db - tones_gain1_db
echo "edge_db = $&edge_db"
.endc
.end
