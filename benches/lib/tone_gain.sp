* gain in dB at tone_hz from vector tone_in to vector tone_out, as tone_gain_db
* quad_from to quad_to must hold whole periods of every tone present
unlet tone_gain_db
unlet tone_out_amplitude
let quad_hz = tone_hz
unlet quad_signal
let quad_signal = tone_out
.include quadrature.sp
let tone_out_amplitude = quad_amplitude

unlet quad_signal
let quad_signal = tone_in
.include quadrature.sp
let tone_gain_db = db(tone_out_amplitude/quad_amplitude)
