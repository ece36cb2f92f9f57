* gain at tone_hz of vector tone_signal against input amplitude tone_input, by quadrature over
* tone_from .. tone_to, which must hold whole periods of every tone present; gives tone_gain_db
let tone_in_phase = tone_signal*sin(2*pi*tone_hz*time)
let tone_quadrature = tone_signal*cos(2*pi*tone_hz*time)
meas tran tone_in_phase_integral integ tone_in_phase from=$&tone_from to=$&tone_to
meas tran tone_quadrature_integral integ tone_quadrature from=$&tone_from to=$&tone_to
let tone_amplitude = 2*sqrt(tone_in_phase_integral^2 + tone_quadrature_integral^2)/(tone_to - tone_from)
let tone_gain_db = db(tone_amplitude/tone_input)
