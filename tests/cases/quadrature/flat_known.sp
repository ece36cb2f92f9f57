two tones of known amplitude and phase on an offset, in one evenly weighted period of 10 Hz
b1 a 0 v = 0.3 + 0.2*sin(2*pi*10*time + 0.7) + 0.05*cos(2*pi*50*time)
r1 a 0 1k
.control
tran 20u 0.15 0 20u
set quad_flat
let quad_signal = v(a)
let quad_from = 0.04
let quad_to = 0.14
let quad_hz = 10
.include ../../../benches/lib/quadrature.sp
let amplitude_10 = quad_amplitude
let quad_hz = 50
.include ../../../benches/lib/quadrature.sp
echo "amplitude_10 = $&amplitude_10"
echo "amplitude_50 = $&quad_amplitude"
let quad_hz = 30
.include ../../../benches/lib/quadrature.sp
echo "amplitude_30 = $&quad_amplitude"
.endc
.end
