saturation margin with an output held at set levels: empty
vin in 0 dc 0
vmid mid 0 0.6
eup d1 mid in 0 1000
edown d2 mid in 0 -1000
vg g 0 1
vd3 d3 0 0.8
m1 d1 g 0 0 nm W=10u L=1u
m2 d2 g 0 0 nm W=10u L=1u
m3 d3 g 0 0 nm W=10u L=1u
.model nm nmos level=1 vto=0.5 kp=100u
.control
set sat_devices = ( m1 )
set swing_levels = (  )
set swing_source = vin
set swing_output = "v(d1) - v(mid)"
set swing_span = 0.02
.include ../../../benches/lib/sat_swing.sp
echo "sat_swing_margin_mv = $&sat_swing_margin_mv"
.endc
.end
