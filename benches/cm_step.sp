front-end input common-mode recovery from a supply ramp and from electrode steps between the supply ends
.include ../spice/frontend.spice

* event 0: supply ramp from every node at zero, electrodes at vdd/2; 1: electrodes fall from vdd to 0; 2: they rise from 0
.param event=1
.param ramp={event == 0 ? 1 : 0}
.param before={event == 0 ? vdd/2 : (event == 1 ? vdd : 0)}
.param after={event == 0 ? vdd/2 : (event == 1 ? 0 : vdd)}
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1 - ramp)} 10m {vdd*(1 - ramp)} 10.1m {vdd})
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

vsp sp 0 pwl(0 {before} 10m {before} 10.01m {after})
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

.include lib/fe_nodeset.sp
.nodeset v(xfe.xcore.xdetect.hi)={vdd} v(xfe.xcore.xdetect.lo)={vdd} v(xfe.xcore.rstb)={vdd} v(xfe.xcore.rst)=0
.save v(xfe.xcore.gp) v(xfe.xcore.gn) v(vcm) v(vdd) v(xfe.xcore.rstb)

* the recovery runs on femtoampere currents, far below the default abstol of 1 pA, and
* trapezoidal steps of seconds ring on the nearly floating pseudo-resistor nodes
.option abstol=1e-18 chgtol=1e-20 method=gear

.control
* settled level from the operating point, which the electrode level does not move
op
let standing_v = (v(xfe.xcore.gp) + v(xfe.xcore.gn))/2 - v(vcm)
set standing = "$&standing_v"
let standing_mv = 1000*standing_v
echo "standing_mv = $&standing_mv"
let half_supply_v = v(vdd)/2
set half_supply = "$&half_supply_v"

set recoveries = ( )
foreach value 0 1 2
  alterparam event = $value
  reset
  if $value = 0
    tran 1m 30 0 10m uic
  else
    tran 1m 30 0 10m
  end
  let gate_error = (v(xfe.xcore.gp) + v(xfe.xcore.gn))/2 - v(vcm)
  meas tran extreme_error_v find gate_error at=11m
  meas tran final_error_v find gate_error at=30
  let settle_mv = 1000*abs(gate_error - $standing)
  meas tran settled_at when settle_mv=10 fall=last
  let recovery_s = settled_at - 10m
  meas tran released_at when v(xfe.xcore.rstb)=$half_supply rise=last
  let reset_s = released_at - 10m
  echo "event $value: gate common mode $&extreme_error_v V from vcm after 1 ms and $&final_error_v V at 30 s, reset released after $&reset_s s, within 10 mV of the standing level after $&recovery_s s"
  set recoveries = ( $recoveries $&recovery_s )
end
compose shift_values values $recoveries
let shift_count = 3
let shift_reference = 0
.include lib/largest_shift.sp
echo "cm_recovery_s = $&shift_largest"
.endc
.end
