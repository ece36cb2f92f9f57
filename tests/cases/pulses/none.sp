a level that never crosses
vsignal signal 0 dc 0.5
rload signal 0 1k
.control
tran 10u 10m
let pulse_signal = v(signal)
let pulse_level = 0.9
let pulse_sense = 1
.include ../../../benches/lib/pulse_count.sp
echo "pulse_count = $&pulse_count"
.endc
.end
