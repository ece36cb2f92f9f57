reset detector window against the standing common mode of the front-end inputs
.include ../spice/frontend.spice

vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend
vsp sp 0 {vdd/2}
rep sp ep 51k
cep sp ep 47n
ren sp en 51k
cen sp en 47n

* notch core inputs, held in phi1
.include lib/sampling_load.sp
xloadp outp vcm load load_b vdd 0 sampling_load
xloadn outn vcm load load_b vdd 0 sampling_load
vload load 0 {vdd}
vload_b load_b 0 0
xdbp ib_bp ib_bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

* copies of the detector on the same bias lines, both inputs ramped together and one alone;
* in a mismatch run each copy draws its own devices, as a second chip would
vboth both vcm dc -0.15 pwl(0 -0.15 30 0.15 60 -0.15)
xboth vdd 0 both both vcm vpr rst_both rstb_both cm_detect
vone one vcm dc -0.15 pwl(0 -0.15 30 0.15 60 -0.15)
xone vdd 0 one vcm vcm vpr rst_one rstb_one cm_detect

.include lib/fe_nodeset.sp
.save v(both) v(vcm) v(vdd) v(xboth.hi) v(xboth.lo) v(xone.hi) v(xone.lo) v(xfe.xcore.gp) v(xfe.xcore.gn) v(xfe.xcore.rstb)

.control
op
let standing = 1000*((v(xfe.xcore.gp) + v(xfe.xcore.gn))/2 - v(vcm))
let reset_open_v = v(xfe.xcore.rstb)
set standing_value = "$&standing"
let half_supply_v = v(vdd)/2
set half_supply = "$&half_supply_v"
echo "standing_mv = $&standing"
echo "reset_open_v = $&reset_open_v"

* each edge is read on the way up and on the way down, because the detector trips a few
* millivolts late on a 10 mV/s ramp, and the mean of the two cancels that lag
tran 20m 60 0 20m
let ramp = v(both) - v(vcm)
meas tran both_low_up find ramp when v(xboth.lo)=$half_supply rise=1
meas tran both_low_down find ramp when v(xboth.lo)=$half_supply fall=1
meas tran both_high_up find ramp when v(xboth.hi)=$half_supply fall=1
meas tran both_high_down find ramp when v(xboth.hi)=$half_supply rise=1
meas tran one_low_up find ramp when v(xone.lo)=$half_supply rise=1
meas tran one_low_down find ramp when v(xone.lo)=$half_supply fall=1
meas tran one_high_up find ramp when v(xone.hi)=$half_supply fall=1
meas tran one_high_down find ramp when v(xone.hi)=$half_supply rise=1

let window_high_mv = 500*(both_high_up + both_high_down)
let window_low_mv = 500*(both_low_up + both_low_down)
let single_high_mv = 500*(one_high_up + one_high_down)
let single_low_mv = 500*(one_low_up + one_low_down)
echo "window_high_mv = $&window_high_mv"
echo "window_low_mv = $&window_low_mv"
echo "single_high_mv = $&single_high_mv"
echo "single_low_mv = $&single_low_mv"

* the standing level against half the window on its own side; a side whose edge lies on the
* wrong side of vcm leaves no figure
unlet standing_window_fraction
let half_high_mv = window_high_mv/2
let half_low_mv = -window_low_mv/2
if half_high_mv > 0 and half_low_mv > 0
  let standing_now = $standing_value
  let standing_above = standing_now ge 0
  let standing_window_fraction = standing_above*standing_now/half_high_mv - (1 - standing_above)*standing_now/half_low_mv
else
  echo "Error: a window edge lies on the wrong side of vcm"
end
echo "standing_window_fraction = $&standing_window_fraction"

let margin_high = window_high_mv - $standing_value
let margin_low = $standing_value - window_low_mv
compose smallest_values values $&margin_high $&margin_low
let smallest_count = 2
.include lib/smallest.sp
echo "window_margin_mv = $&smallest_value"
.endc
.end
