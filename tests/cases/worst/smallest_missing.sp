smallest, no values
v1 a 0 1
r1 a 0 1k
.control
op
.include ../../../benches/lib/smallest.sp
echo "iref_ua = $&smallest_value"
.endc
.end
