a loop that never falls to unity, measured after one that does
v1 a 0 dc 0 ac 1
r1 a b 1k
c1 b 0 1u
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 10n
.control
ac dec 50 1 1e8
let loop_gain = 1000*v(d)
.include ../../../benches/lib/margin.sp
let loop_gain = 1e-3*v(d)
.include ../../../benches/lib/margin.sp
echo "pm_deg = $&margin_deg"
echo "ugf_hz = $&margin_hz"
.endc
.end
