smaller of two margins, 60 then 30
r1 a 0 1k
v1 a 0 1
.control
op
let worst_first = 60
let worst_second = 30
.include ../../../benches/lib/worst.sp
echo "worst = $&worst"
.endc
.end
