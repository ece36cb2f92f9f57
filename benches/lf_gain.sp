front-end gain at 2 Hz with a 2 mV 50 Hz tone present, against the small-signal gain
.include ../spice/frontend.spice

.param mains=0
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* 0.5 mV at 2 Hz and, in the second run, 2 mV at 50 Hz, both differential
vsp sp mp dc {vdd/2} sin({vdd/2} 0.25m 2)
vmp mp 0 sin(0 {mains*1m} 50)
vsn sn mn dc {vdd/2} sin({vdd/2} -0.25m 2)
vmn mn 0 sin(0 {-mains*1m} 50)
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
foreach value 0 1
  alterparam mains = $value
  reset
  tran 0.25m 1.5 0 0.25m
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 2
  let quad_from = 0.5
  let quad_to = 1.5
  .include lib/tone_gain.sp
  echo "2 Hz gain, 50 Hz tone $value: $&tone_gain_db dB"
  set gains = ( $gains $&tone_gain_db )
end
let lf_loss_db = $gains[1] - $gains[2]
echo "lf_loss_db = $&lf_loss_db"
.endc
.end
