swapped inputs: 1e-3 times the differential tone and 100 times the common mode, -100 dB
vd d 0 sin(0 1m 10)
vc c 0 sin(0.9 0.3 50)
bout out 0 v = 1e-3*v(d) + 100*(v(c) - 0.9)
rout out 0 1k
.control
tran 0.1m 1.0 0 0.1m
let cmr_out = v(out)
let cmr_diff_in = v(d)
let cmr_cm_in = v(c)
let cmr_diff_hz = 10
let cmr_cm_hz = 50
let quad_from = 0.6
let quad_to = 1.0
.include ../../../benches/lib/cm_rejection.sp
echo "cmrr_db = $&cm_rejection_db"
.endc
.end
