closed loop of known return ratio, read back from its reference-to-output transfer
* T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 159.2 Hz, p2 = 15.92 kHz, margin 18.15 deg
vref ref 0 dc 0 ac 1
eerr err 0 ref out 1
e1 n1 0 err 0 1000
r1 n1 n2 1k
c1 n2 0 1u
e2 n3 0 n2 0 1
r2 n3 out 1k
c2 out 0 10n
.control
ac dec 50 1 1e8
let cm_closed = v(out)
.include ../../../benches/lib/cmloop.sp
.include ../../../benches/lib/margin.sp
echo "pm_deg = $&margin_deg"
.endc
.end
