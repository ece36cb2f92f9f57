windows past the end of the transient
vin in 0 sin(0 1m 10)
bout out 0 v = 0.1*sin(2*pi*10*time)*(1)
.control
tran 50u 0.8 0 50u
let tone_out = v(out)
let tone_in = v(in)
let tone_hz = 10
let recovery_from = 0
let recovery_window = 0.2
let recovery_count = 5
let recovery_reference = 40
let recovery_db = 1
.include ../../../benches/lib/tone_recovery.sp
echo "recovery_s = $&recovery_s"
.endc
.end
