saturation margin of known devices: forward
vg g 0 1
vd1 d1 0 1
vd2 d2 0 0.2
m1 d1 g 0 0 nm W=10u L=1u
m2 d2 g 0 0 nm W=10u L=1u
vs3 s3 0 1
vd3 d3 0 0.2
m3 d3 0 s3 s3 pm W=10u L=1u
.model nm nmos level=1 vto=0.5 kp=100u
.model pm pmos level=1 vto=-0.5 kp=50u
.control
op
set sat_devices = ( m1 m2 )
.include ../../../benches/lib/sat_margin.sp
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
