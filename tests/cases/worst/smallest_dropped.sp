smallest, one value from a variable that was never set
v1 a 0 1
r1 a 0 1k
.control
op
set first = 0.27
compose smallest_values values $first $second
let smallest_count = 2
.include ../../../benches/lib/smallest.sp
echo "iref_ua = $&smallest_value"
.endc
.end
