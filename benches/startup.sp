bias start-up from the zero-current state and from a supply ramp
.param ramp=0
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1 - ramp)} 10u {vdd*(1 - ramp)} 110u {vdd})
xbias vdd 0 ib_fe ib_bp_pin ib_sum vcm vpr bias

* loads: the three ibias inputs, diode-connected as in every op-amp, and the gate loads on vcm and vpr
xdfe ib_fe ib_fe vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=4 m=4
xlcm vcm 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1 m=1
xlpr vpr 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 mult=1 m=1

* the band-pass load is read through an ammeter; it carries twice the reference current
vread ib_bp ib_bp_pin 0
xdbp ib_bp ib_bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

* zero-current state: held during the operating point, released at time zero
.ic v(xbias.n1)=0 v(xbias.p1)={vdd*(1 - ramp)} v(xbias.st)=0 v(xbias.r1)={vdd*(1 - ramp)} v(vpr)=0 v(vcm)=0
.save i(vread) v(xbias.st) v(vdd)

.control
set currents = ( )
foreach case 0 1
  alterparam ramp = $case
  reset
  tran 2u 1m 0 2u
  meas tran initial_current find i(vread) at=0
  meas tran reference_current find i(vread) at=1m
  meas tran supply_at_start find v(vdd) at=5u
  let reference_ua = 1e6*reference_current/2
  echo "reference current 1 ms after release, ramp $case: $&reference_ua uA"
  set currents = ( $currents $&reference_ua )
end
compose smallest_values values $currents
let smallest_count = 2
.include lib/smallest.sp
echo "iref_ua = $&smallest_value"
.endc
.end
