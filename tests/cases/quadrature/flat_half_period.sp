evenly weighted window of half a period, which must fail
b1 a 0 v = 0.2*sin(2*pi*10*time)
r1 a 0 1k
.control
tran 50u 0.25 0 50u
set quad_flat
let quad_signal = v(a)
let quad_from = 0.1
let quad_to = 0.15
let quad_hz = 10
.include ../../../benches/lib/quadrature.sp
echo "amplitude_10 = $&quad_amplitude"
.endc
.end
