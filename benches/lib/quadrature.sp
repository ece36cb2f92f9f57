* amplitude of the quad_hz component of vector quad_signal, by quadrature integrals over
* quad_from to quad_to, which must hold whole periods
* a vector that fails to build keeps its old value, so each one is cleared before it is made
let quad_periods = (quad_to - quad_from)*quad_hz
if abs(quad_periods - floor(quad_periods + 0.5)) > 1e-6 or quad_periods < 0.5
  echo "Error: the quadrature window holds no whole number of periods"
end
if quad_from < time[0] or quad_to > time[length(time) - 1]
  echo "Error: the quadrature window runs outside the transient"
end
unlet quad_cos
unlet quad_sin
unlet quad_amplitude
unlet quad_c
unlet quad_s
let quad_cos = quad_signal*cos(2*pi*quad_hz*time)
let quad_sin = quad_signal*sin(2*pi*quad_hz*time)
meas tran quad_c integ quad_cos from=$&quad_from to=$&quad_to
meas tran quad_s integ quad_sin from=$&quad_from to=$&quad_to
let quad_amplitude = 2*sqrt(quad_c^2 + quad_s^2)/(quad_to - quad_from)
