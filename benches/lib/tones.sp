* gain from vector tones_in to vector tones_out at tones_f1 and at tones_f2 (Hz), in dB,
* over the window quad_from to quad_to, which must hold whole periods of both tones
let quad_signal = tones_out
let quad_hz = tones_f1
.include quadrature.sp
let tones_out1 = quad_amplitude
let quad_hz = tones_f2
.include quadrature.sp
let tones_out2 = quad_amplitude

let quad_signal = tones_in
let quad_hz = tones_f1
.include quadrature.sp
let tones_in1 = quad_amplitude
let quad_hz = tones_f2
.include quadrature.sp
let tones_in2 = quad_amplitude

let tones_gain1_db = db(tones_out1/tones_in1)
let tones_gain2_db = db(tones_out2/tones_in2)
