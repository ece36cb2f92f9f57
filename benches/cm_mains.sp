front-end 10 Hz gain, reset firings and common-mode rejection under 50 Hz mains common mode
.include ../spice/frontend.spice

* mains amplitude: a patch couples to the skin through its own board and pads (about 100 pF)
* some twenty times more than to earth (a few pF), so of the 1 to 2 V of mains that a body
* indoors carries against earth the electrodes see about 50 to 100 mV against the chip;
* 300 mV covers a poorly coupled patch and a body near mains wiring
.param amplitude=0
vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* electrodes: the body held stiff at vdd/2 with the mains on it, the harsher case, then each
* half-cell in series with 51 kOhm parallel 47 nF; the 1 mV 10 Hz tone is split between them
vbody body 0 dc {vdd/2} sin({vdd/2} {amplitude} 50)
vsp sp body dc 0 sin(0 0.5m 10)
vsn sn body dc 0 sin(0 -0.5m 10)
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
.save v(outp) v(outn) v(sp) v(sn) v(body) v(vdd) v(xfe.xcore.rst)

.control
set gains = ( )
set rejections = ( )
set firings = ( )
foreach value 0 0.1 0.3
  alterparam amplitude = $value
  reset
  tran 0.1m 1.0 0 0.1m
  let quad_from = 0.6
  let quad_to = 1.0
  let tone_out = v(outp) - v(outn)
  let tone_in = v(sp) - v(sn)
  let tone_hz = 10
  .include lib/tone_gain.sp
  set gains = ( $gains $&tone_gain_db )

  let pulse_signal = v(xfe.xcore.rst)
  let pulse_level = v(vdd)/2
  let pulse_sense = 1
  .include lib/pulse_count.sp
  echo "common mode $value V: 10 Hz gain $&tone_gain_db dB, $&pulse_count resets"

  if $value > 0
    set firings = ( $firings $&pulse_count )
    let cmr_out = v(outp) - v(outn)
    let cmr_diff_in = v(sp) - v(sn)
    let cmr_cm_in = v(body)
    let cmr_diff_hz = 10
    let cmr_cm_hz = 50
    .include lib/cm_rejection.sp
    echo "common mode $value V: rejection $&cm_rejection_db dB at 50 Hz"
    set rejections = ( $rejections $&cm_rejection_db )
  end
end

compose shift_values values $gains[2] $gains[3]
let shift_count = 2
let shift_reference = $gains[1]
.include lib/largest_shift.sp
echo "cm_shift_db = $&shift_largest"

compose smallest_values values $rejections[1] $rejections[2]
let smallest_count = 2
.include lib/smallest.sp
echo "cmrr_db = $&smallest_value"

compose shift_values values $firings[1] $firings[2]
let shift_count = 2
let shift_reference = 0
.include lib/largest_shift.sp
echo "mains_resets = $&shift_largest"
.endc
.end
