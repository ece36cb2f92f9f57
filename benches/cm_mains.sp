front-end 10 Hz gain under a 50 Hz common mode on both electrodes, against the plain gain
.include ../spice/frontend.spice

* mains amplitude: a patch couples to the skin through its own board and pads (about 100 pF)
* some twenty times more than to earth (a few pF), so of the 1 to 2 V of mains that a body
* indoors carries against earth the electrodes see about 50 to 100 mV against the chip;
* 300 mV covers a poorly coupled patch and a body near mains wiring
.param mains=0
.param amplitude=0.3
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* 1 mV differential at 10 Hz, the common mode in series with both electrodes
vcmin cm 0 dc {vdd/2} sin({vdd/2} {mains*amplitude} 50)
vsp sp cm dc 0 sin(0 0.5m 10)
vsn sn cm dc 0 sin(0 -0.5m 10)
rep sp ep 51k
cep sp ep 47n
ren sn en 51k
cen sn en 47n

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
.save v(outp) v(outn) v(sp) v(sn) v(xfe.xcore.rstb) v(xfe.xcore.xdetect.hi) v(xfe.xcore.xdetect.lo)

.control
set gains = ( )
foreach value 0 1
  alterparam mains = $value
  reset
  tran 0.1m 0.3 0 0.1m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  let quad_from = 0.1
  let quad_to = 0.3
  .include lib/tone_gain.sp
  echo "10 Hz gain, common mode $value: $&tone_gain_db dB"
  set gains = ( $gains $&tone_gain_db )
end

* the reset must stay open: rstb at vdd, and the detector nodes far from the gate threshold
meas tran reset_min_v min v(xfe.xcore.rstb)
meas tran high_side_min_v min v(xfe.xcore.xdetect.hi)
meas tran low_side_min_v min v(xfe.xcore.xdetect.lo)

compose shift_values values $gains[2]
let shift_count = 1
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "cm_shift_db = $&shift_largest"
.endc
.end
