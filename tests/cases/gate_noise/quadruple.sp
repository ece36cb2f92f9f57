gate noise of four times the conductance
.temp 27
v1 a 0 1
r1 a 0 1k
.control
op
let gate_g = 4e-12
let gate_cin = 20e-12
let gate_temp = @r1[temp]
let gate_low = 0.5
let gate_high = 150
.include ../../../benches/lib/gate_noise.sp
echo "gate_uvrms = $&gate_uvrms"
.endc
.end
