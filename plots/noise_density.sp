front-end noise density with bias, input-referred estimate from .noise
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
.include ../benches/lib/sampling_load.sp
xloadp outp vcm load load_b vdd 0 sampling_load
xloadn outn vcm load load_b vdd 0 sampling_load
vload load 0 {vdd}
vload_b load_b 0 0
xdbp ib_bp ib_bp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2
xdsum ib_sum ib_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=2 m=2

.include ../benches/lib/fe_nodeset.sp
.nodeset v(xfe.xcore.xdetect.hi)={vdd} v(xfe.xcore.xdetect.lo)={vdd} v(xfe.xcore.rstb)={vdd} v(xfe.xcore.rst)=0

.control
noise v(outp,outn) vin dec 20 0.1 1000

* conductance of every input path to a fixed level, pseudo-resistor included
alter @vin[acmag]=0
alter @ignp[acmag]=1
alter @ignn[acmag]=1
ac lin 1 1m 1m
let cm_g = real(2/(v(xfe.xcore.gp) + v(xfe.xcore.gn)))
set cm_g_value = "$&cm_g"
let path_temp = @rep[temp]
set temp_value = "$&path_temp"

* BSIM4 leaves out the 4kTG noise of the input paths, so it is added beside the .noise density,
* referred to the input through the input capacitor (215 units of 0.102 pF)
setplot noise1
let path_v2 = 2*4*1.380649e-23*($temp_value + 273.15)*$cm_g_value/(2*pi*real(frequency)*21.9e-12)^2
let noise_only = inoise_spectrum
let with_paths = sqrt(inoise_spectrum^2 + path_v2)
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat noise_only with_paths
* 20 points a decade from 0.1 Hz put 10 Hz at index 40
let density_10hz_nv = 1e9*with_paths[40]
echo "density_10hz_nv = $&density_10hz_nv"
.endc
.end
