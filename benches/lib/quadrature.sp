* amplitude of the quad_hz component of vector quad_signal, by quadrature integrals over
* quad_from to quad_to, which must hold two or more whole periods (one with quad_flat)
* the integrals are Hann-weighted so that a slow baseline, such as the decay of the front end's
* high-pass, drops out; a tone of whole periods stays exact as long as every other tone present
* lies two or more window bins (1/(quad_to - quad_from)) away
* with the variable quad_flat set, the window is weighted evenly instead, for a signal with no slow
* baseline (a notch driven from sources); one whole period is then enough
* a vector that fails to build keeps its old value, so each one is cleared before it is made
unlet quad_least
let quad_least = 1.5
if $?quad_flat
  let quad_least = 0.5
end
let quad_periods = (quad_to - quad_from)*quad_hz
if abs(quad_periods - floor(quad_periods + 0.5)) > 1e-6 or quad_periods < quad_least
  echo "Error: the quadrature window holds too few or no whole number of periods"
end
if quad_from < time[0] or quad_to > time[length(time) - 1]
  echo "Error: the quadrature window runs outside the transient"
end
unlet quad_weight
unlet quad_cos
unlet quad_sin
unlet quad_amplitude
unlet quad_c
unlet quad_s
if $?quad_flat
  let quad_weight = 1 + 0*time
else
  let quad_weight = 1 - cos(2*pi*(time - quad_from)/(quad_to - quad_from))
end
let quad_cos = quad_signal*quad_weight*cos(2*pi*quad_hz*time)
let quad_sin = quad_signal*quad_weight*sin(2*pi*quad_hz*time)
meas tran quad_c integ quad_cos from=$&quad_from to=$&quad_to
meas tran quad_s integ quad_sin from=$&quad_from to=$&quad_to
let quad_amplitude = 2*sqrt(quad_c^2 + quad_s^2)/(quad_to - quad_from)
