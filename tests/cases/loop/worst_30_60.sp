smaller of two margins, 30 then 60
r1 a 0 1k
v1 a 0 1
.control
op
let worst_first = 30
let worst_second = 60
.include ../../../benches/lib/worst.sp
echo "worst = $&worst"
.endc
.end
