saturation margin over a transient window: empty
vg g 0 1
vd1 d1 0 pwl(0 1 0.3 0.3 0.7 0.3 0.9 1 1.2 0.05 1.4 1)
vd2 d2 0 0.8
m1 d1 g 0 0 nm W=10u L=1u
m2 d2 g 0 0 nm W=10u L=1u
vs3 s3 0 1
vd3 d3 0 pwl(0 0.2 0.5 0.4 1.6 0.2)
m3 d3 0 s3 s3 pm W=10u L=1u
.model nm nmos level=1 vto=0.5 kp=100u
.model pm pmos level=1 vto=-0.5 kp=50u
.control
set sat_devices = ( )
foreach device $sat_devices
  save @{$device}[vds] @{$device}[vdsat]
end
tran 10m 1.6
let sat_from = 0.2
let sat_to = 0.8
.include ../../../benches/lib/sat_window.sp
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
