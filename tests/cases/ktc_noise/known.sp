sampling noise of one stage on 1 pF
.temp 27
v1 a 0 1
r1 a 0 1k
.control
op
let ktc_cap = 1e-12
let ktc_stages = 1
let ktc_fclk = 2000
let ktc_temp = @r1[temp]
let ktc_low = 0.5
let ktc_high = 150
let ktc_gain = 1
.include ../../../benches/lib/ktc_noise.sp
echo "ktc_uvrms = $&ktc_uvrms"
.endc
.end
