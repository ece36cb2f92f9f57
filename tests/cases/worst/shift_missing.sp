largest shift, no values
v1 a 0 1
r1 a 0 1k
.control
op
let shift_count = 2
let shift_reference = 40.2
.include ../../../benches/lib/largest_shift.sp
echo "shift_db = $&shift_largest"
.endc
.end
