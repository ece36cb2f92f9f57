loop broken between two finite impedances, against a replica broken at an ideal control input
* loop: inverting gain of 1000 with a 159 Hz pole, 1 kOhm output resistance into 10 nF,
* then the break, then a 2 kOhm || 5 nF load that the amplifier's control senses
e1 n1 0 0 g 1000
r1 n1 n2 1k
c1 n2 0 1u
e2 n3 0 n2 0 1
ro n3 v 1k
cv v 0 10n
vt g v dc 0 ac 0
it 0 g dc 0 ac 0
rl g 0 2k
cl g 0 5n

* replica with its loop opened at the ideal control of e1
vtest test 0 dc 0 ac 1
e1r n1r 0 0 test 1000
r1r n1r n2r 1k
c1r n2r 0 1u
e2r n3r 0 n2r 0 1
ror n3r gr 1k
cvr gr 0 10n
rlr gr 0 2k
clr gr 0 5n

.control
alter @vt[acmag] = 1
ac dec 50 1 1e8
set voltage_plot = $curplot
let tv = -v(v)/v(g)
let loop_gain = -v(gr)
.include ../../../benches/lib/margin.sp
echo "pm_replica = $&margin_deg"
let loop_gain = tv
.include ../../../benches/lib/margin.sp
echo "pm_voltage_only = $&margin_deg"
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 50 1 1e8
let ti = i(vt)/(1 - i(vt))
let tv = {$voltage_plot}.tv
.include ../../../benches/lib/middlebrook.sp
.include ../../../benches/lib/margin.sp
echo "pm_injection = $&margin_deg"
.endc
.end
