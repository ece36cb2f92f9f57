front-end noise with bias, input-referred estimate
.include ../spice/frontend.spice

vdd vdd 0 {vdd}
xbias vdd 0 ib_fe ib_bp ib_sum vcm vpr bias
xfe vdd 0 ep en outp outn ib_fe vcm vpr frontend

* differential electrode drive through noiseless controlled sources and resistors
vin drive 0 dc 0 ac 1
vcmin cm 0 {vdd/2}
esp sp cm drive 0 0.5
esn sn cm drive 0 -0.5
rep sp ep 51k noisy=0
cep sp ep 47n
ren sn en 51k noisy=0
cen sn en 47n

* common-mode current into both amplifier inputs, for their conductance to fixed levels
ignp 0 xfe.xcore.gp dc 0 ac 0
ignn 0 xfe.xcore.gn dc 0 ac 0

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

.control
ac dec 20 0.01 1000
let response_db = db(v(outp) - v(outn))
meas ac passband_db max response_db
let corner_db = response_db - passband_db + 3
meas ac hp_hz when corner_db=0 rise=1
meas ac gain_db find response_db at=10
set gain_db_value = $&gain_db
set hp_hz_value = $&hp_hz

noise v(outp,outn) vin dec 20 0.5 150
let noise_uvrms = 1e6*inoise_total

set fold_output = "v(outp,outn)"
set fold_source = vin
let fold_fclk = 2000
let fold_kmax = 20
let fold_low = 0.5
let fold_high = 150
let fold_gain = 10^($gain_db_value/20)
.include lib/fold.sp

* input capacitor as the simulator has it at this corner
let fe_cin = @c.xfe.xcore.xcinp.c1[capacitance]
let pr_cin = fe_cin
let pr_hp = $hp_hz_value
let pr_gain = fold_gain
let pr_temp = @rep[temp]
let pr_low = 0.5
let pr_high = 150
.include lib/pr_noise.sp

* notch sampling: the band-pass and the summer each take 8 of the sampling load's 16 units
let ktc_cap = @c.xloadp.xsample.c1[capacitance]/2
let ktc_stages = 2
let ktc_fclk = 2000
let ktc_temp = @rep[temp]
let ktc_low = 0.5
let ktc_high = 150
let ktc_gain = fold_gain
.include lib/ktc_noise.sp

* each analysis makes a new current plot, so the results go on as strings
set noise_value = "$&noise_uvrms"
set fold_value = "$&fold_uvrms"
set pr_value = "$&pr_uvrms"
set pr_g_value = "$&pr_g"
set cin_value = "$&fe_cin"
set ktc_value = "$&ktc_uvrms"

* the other paths from each input to a fixed level (clamps, reset switch, detector) leave the
* high-pass corner in place, so their conductance is the common-mode one less the pseudo-resistor's
alter @vin[acmag]=0
alter @ignp[acmag]=1
alter @ignn[acmag]=1
ac lin 1 1m 1m
let cm_g = real(2/(v(xfe.xcore.gp) + v(xfe.xcore.gn)))
let gate_g = cm_g - $pr_g_value
let gate_cin = $cin_value
let gate_temp = @rep[temp]
let gate_low = 0.5
let gate_high = 150
.include lib/gate_noise.sp

set gate_value = "$&gate_uvrms"

let irn_uvrms = sqrt($noise_value^2 + $fold_value^2 + $pr_value^2 + $gate_value^2 + $ktc_value^2)
let cm_g_ps = 1e12*cm_g
let pr_g_ps = 1e12*$pr_g_value
let cin_pf = 1e12*$cin_value
echo "estimate from .noise, 0.5 to 150 Hz, with fold-over at 2 kHz, pseudo-resistor, input-path and notch sampling terms"
echo "irn_uvrms = $&irn_uvrms"
echo "noise_only_uvrms = $noise_value"
echo "fold_estimate_uvrms = $fold_value"
echo "pr_estimate_uvrms = $pr_value"
echo "gate_estimate_uvrms = $gate_value"
echo "ktc_estimate_uvrms = $ktc_value"
echo "cin_pf = $&cin_pf"
echo "cm_g_ps = $&cm_g_ps"
echo "pr_g_ps = $&pr_g_ps"
.endc
.end
