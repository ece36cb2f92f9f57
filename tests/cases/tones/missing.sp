the known pair read from a node that does not exist
vin1 in1 0 sin(0 1m 10)
vin2 in in1 sin(0 1m 50)
vout1 out1 0 sin(20m 100m 10 0 0 0)
vout2 out out1 sin(0 3m 50 0 0 0)
.control
tran 50u 0.32
let tones_out = v(absent)
let tones_in = v(in)
let tones_f1 = 10
let tones_f2 = 50
let quad_from = 0.12
let quad_to = 0.32
.include ../../../benches/lib/tones.sp
let rejection_db = tones_gain1_db - tones_gain2_db
echo "gain_db = $&tones_gain1_db"
echo "rejection_db = $&rejection_db"
.endc
.end
