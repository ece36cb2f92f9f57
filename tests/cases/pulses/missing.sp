count of a missing node
vsignal signal 0 pulse(0 1.8 1m 1u 1u 1m 3m)
rload signal 0 1k
.control
tran 10u 10m
let pulse_signal = v(nowhere)
let pulse_level = 0.9
let pulse_sense = 1
.include ../../../benches/lib/pulse_count.sp
echo "pulse_count = $&pulse_count"
.endc
.end
