ideal phases, 400 ns from phi1 to phi2 and 150 ns back
vsupply vdd 0 1.8
vphi1 phi1 0 pulse(0.0 1.8 9.99e-07 2e-09 2e-09 2.998e-06 1e-05)
vphi1b phi1b 0 pulse(1.8 0.0 9.99e-07 2e-09 2e-09 2.998e-06 1e-05)
vphi2 phi2 0 pulse(0.0 1.8 4.399e-06 2e-09 2e-09 6.448e-06 1e-05)
vphi2b phi2b 0 pulse(1.8 0.0 4.399e-06 2e-09 2e-09 6.448e-06 1e-05)
.control
tran 1n 40u
let nonoverlap_from = 12u
.include ../../../benches/lib/nonoverlap.sp
echo "nonoverlap_ns = $&nonoverlap_ns"
.endc
.end
