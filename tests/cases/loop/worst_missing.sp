one margin missing
r1 a 0 1k
v1 a 0 1
.control
op
let worst_first = 30
.include ../../../benches/lib/worst.sp
echo "worst = $&worst"
.endc
.end
