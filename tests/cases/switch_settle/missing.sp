settling with no input vector
bin in 0 v = sin(2*pi*10*time) + sin(2*pi*60*time)
bout out 0 v = 100*sin(2*pi*10*time) + 0*sin(2*pi*60*time)
rin in 0 1k
rout out 0 1k
.control
tran 10u 0.3044 0 10u
* no input vector
let tone_out = v(out)
let switch_at = 0.1
let settle_gain_hz = 10
let settle_hz = 60
let settle_db = 30
let settle_length = 0.1
let settle_step = 1/240
let settle_end = switch_at + 0.2 + settle_step
let settle_gain_from = settle_end - 0.2
let settle_gain_to = settle_end
.include ../../../benches/lib/switch_settle.sp
echo "switch_settle_s = $&switch_settle_s"
.endc
.end
