saturation margin of a saturated and a triode device, msat listed first
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
vd1 d1 0 1.0
vd2 d2 0 0.05
vg g 0 0.9
xmsat d1 g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
xmlin d2 g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1
.control
op
set sat_devices = ( m.xmsat.msky130_fd_pr__nfet_01v8 m.xmlin.msky130_fd_pr__nfet_01v8 )
.include ../../../benches/lib/sat_margin.sp
let lin_margin = 1000*(@m.xmlin.msky130_fd_pr__nfet_01v8[vds] - @m.xmlin.msky130_fd_pr__nfet_01v8[vdsat])
echo "sat_margin_mv = $&sat_margin_mv"
echo "lin_margin_mv = $&lin_margin"
.endc
.end
