front-end differential response from the electrodes, notch inputs attached
.include ../../spice/frontend.spice

vsupply vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* electrodes
vsp sp 0 {vdd/2} ac 0.5
vsn sn 0 {vdd/2} ac 0.5 180
rep sp ep 51k
cep sp ep 47n
ren sn en 51k
cen sn en 47n

* notch core inputs, attached as in phi1 when the output is sampled
.include ../lib/sampling_load.sp
xloadp outp vcm load load_b vdd 0 sampling_load
xloadn outn vcm load load_b vdd 0 sampling_load
vload load 0 {vdd}
vload_b load_b 0 0
xdbp ib_bp ib_bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.include ../lib/fe_nodeset.sp

.control
ac dec 40 0.01 1e6
let response = mag(v(outp) - v(outn))
let response_db = db(response)
meas ac passband_db max response_db
let corner_db = response_db - passband_db + 3
meas ac highpass_hz when corner_db=0 rise=1
meas ac lowpass_hz when corner_db=0 fall=1
let fe_gain = 10^(passband_db/20)
echo "fe_gain = $&fe_gain"
echo "fe_highpass_hz = $&highpass_hz"
echo "fe_lowpass_hz = $&lowpass_hz"
.endc
.end
