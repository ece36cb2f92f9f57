a device name that is not in the circuit
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd1 d1 0 1.0
vg g 0 0.9
xmsat d1 g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
.control
op
set sat_devices = ( m.xmsat.msky130_fd_pr__nfet_01v8 m.xmissing.msky130_fd_pr__nfet_01v8 )
.include ../../../benches/lib/saturation.sp
echo "sat_margin_mv = $&sat_margin_mv"
.endc
.end
