front-end 10 Hz gain under a 300 mV electrode offset of either sign
.include ../spice/frontend.spice

.param offset=0
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* 1 mV differential at 10 Hz, offset on the positive electrode
vsp sp 0 dc {vdd/2 + offset} sin({vdd/2 + offset} 0.5m 10)
vsn sn 0 dc {vdd/2} sin({vdd/2} -0.5m 10)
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
.save v(outp) v(outn) v(sp) v(sn)

.control
set gains = ( )
foreach value 0 0.3 -0.3
  alterparam offset = $value
  reset
  tran 0.1m 0.3 0 0.1m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  let quad_from = 0.1
  let quad_to = 0.3
  .include lib/tone_gain.sp
  let gain_db = tone_gain_db
  echo "gain at offset $value V: $&gain_db dB"
  set gains = ( $gains $&gain_db )
end
compose shift_values values $gains[2] $gains[3]
let shift_count = 2
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "shift_db = $&shift_largest"
.endc
.end
