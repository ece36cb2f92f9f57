front-end CMRR at 50 Hz, one mismatch sample a run
.include ../spice/frontend.spice
.param mc_mm_switch=1

vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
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

.control
ac lin 1 50 50
let differential_gain = mag(v(outp) - v(outn))
set differential_gain_value = $&differential_gain
let differential_gain_db = db(differential_gain)
echo "differential_gain_db = $&differential_gain_db"
alter @vsn[acphase]=0
alter @vsp[acmag]=1
alter @vsn[acmag]=1
ac lin 1 50 50
let common_gain = mag(v(outp) - v(outn))
let cmrr_db = db($differential_gain_value/common_gain)
echo "cmrr_db = $&cmrr_db"
.endc
.end
