pseudo-resistor noise of a known conductance: pr_known
.temp 27
v1 a 0 1
r1 a 0 1k
.control
op
let pr_hp = 0.5
let pr_cin = 20e-12
let pr_gain = 100
let pr_temp = @r1[temp]
let pr_low = 0.5
let pr_high = 150
.include ../../../benches/lib/pr_noise.sp
echo "pr_uvrms = $&pr_uvrms"
.endc
.end
