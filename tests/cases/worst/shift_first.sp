largest shift, larger first
v1 a 0 1
r1 a 0 1k
.control
op
compose shift_values values 40.9 39.8
let shift_count = 2
let shift_reference = 40.2
.include ../../../benches/lib/largest_shift.sp
echo "shift_db = $&shift_largest"
.endc
.end
