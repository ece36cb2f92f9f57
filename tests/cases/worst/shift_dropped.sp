largest shift, one value from a variable that was never set
v1 a 0 1
r1 a 0 1k
.control
op
set gains = ( 40.2 40.9 )
compose shift_values values $gains[2] $gains[3]
let shift_count = 2
let shift_reference = $gains[1]
.include ../../../benches/lib/largest_shift.sp
echo "shift_db = $&shift_largest"
.endc
.end
