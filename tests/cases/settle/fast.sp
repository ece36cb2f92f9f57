kicks of 25 us time constant in both directions, 0.0046 % left after 250 us
vsupply vdd 0 1.8
vphi1 phi1 0 pulse(0 1.8 100u 10n 10n 250u 500u)
* a kick at each phi1 rising edge, decaying during the 250 us of phi1
bsignal signal 0 v = 0.2 + ( time > 100.2u && time < 360u ? 50m*exp(-(time - 100.2u)/25u) : 0) + (time > 600.2u && time < 860u ? -80m*exp(-(time - 600.2u)/25u) : 0)
rsignal signal 0 1k
.control
tran 100n 1m 0 100n
let settle_signal = v(signal)
let settle_phase = v(phi1)
let settle_hold = v(phi1)
let settle_supply = v(vdd)
compose settle_starts values 50u 550u
.include ../../../benches/lib/settle.sp
echo "settle_pct = $&settle_pct"
.endc
.end
