two pulses, the second one short
vsignal signal 0 pwl(0 0 2m 0 2.001m 1.8 5m 1.8 5.001m 0 7m 0 7.001m 1.8 7.1m 1.8 7.101m 0)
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
