smallest, no values
v1 a 0 1
r1 a 0 1k
.control
op
let smallest_count = 2
.include ../../../benches/lib/smallest.sp
echo "iref_ua = $&smallest_value"
.endc
.end
