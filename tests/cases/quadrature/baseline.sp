two tones on the decay of a 0.5 Hz high-pass, 50 dB apart, as a two-tone run shows them
b1 a 0 v = 5m*exp(-time/0.32) + 0.1*sin(2*pi*10*time + 0.4) + 0.3m*sin(2*pi*50*time + 1.1)
r1 a 0 1k
.control
tran 10u 0.3201 0 10u
let quad_signal = v(a)
let quad_from = 0.12
let quad_to = 0.32
let quad_hz = 10
.include ../../../benches/lib/quadrature.sp
let amplitude_10 = quad_amplitude
let quad_hz = 50
.include ../../../benches/lib/quadrature.sp
echo "amplitude_10 = $&amplitude_10"
echo "amplitude_50 = $&quad_amplitude"
.endc
.end
