* gains at two tones from quadrature integrals over a window of whole periods of both
* set quadrature_out and quadrature_in (vectors), quadrature_f1 and quadrature_f2 (Hz),
* quadrature_from and quadrature_to (s); gives quadrature_gain1_db and quadrature_gain2_db
let quadrature_sin1 = sin(2*pi*quadrature_f1*time)
let quadrature_cos1 = cos(2*pi*quadrature_f1*time)
let quadrature_sin2 = sin(2*pi*quadrature_f2*time)
let quadrature_cos2 = cos(2*pi*quadrature_f2*time)

* output at each tone
let quadrature_product = quadrature_out*quadrature_sin1
meas tran quadrature_out_s1 integ quadrature_product from=$&quadrature_from to=$&quadrature_to
let quadrature_product = quadrature_out*quadrature_cos1
meas tran quadrature_out_c1 integ quadrature_product from=$&quadrature_from to=$&quadrature_to
let quadrature_product = quadrature_out*quadrature_sin2
meas tran quadrature_out_s2 integ quadrature_product from=$&quadrature_from to=$&quadrature_to
let quadrature_product = quadrature_out*quadrature_cos2
meas tran quadrature_out_c2 integ quadrature_product from=$&quadrature_from to=$&quadrature_to

* input at each tone
let quadrature_product = quadrature_in*quadrature_sin1
meas tran quadrature_in_s1 integ quadrature_product from=$&quadrature_from to=$&quadrature_to
let quadrature_product = quadrature_in*quadrature_cos1
meas tran quadrature_in_c1 integ quadrature_product from=$&quadrature_from to=$&quadrature_to
let quadrature_product = quadrature_in*quadrature_sin2
meas tran quadrature_in_s2 integ quadrature_product from=$&quadrature_from to=$&quadrature_to
let quadrature_product = quadrature_in*quadrature_cos2
meas tran quadrature_in_c2 integ quadrature_product from=$&quadrature_from to=$&quadrature_to

let quadrature_gain1_db = 10*log10((quadrature_out_s1^2 + quadrature_out_c1^2)/(quadrature_in_s1^2 + quadrature_in_c1^2))
let quadrature_gain2_db = 10*log10((quadrature_out_s2^2 + quadrature_out_c2^2)/(quadrature_in_s2^2 + quadrature_in_c2^2))
