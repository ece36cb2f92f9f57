return ratio with the voltage ratio missing
g1 o 0 a 0 1m
ro o 0 100k
vz o n dc 0 ac 0
iz 0 n dc 0 ac 0
rf n a 10k
ra a 0 10k
cn n 0 1n
.control
alter @vz[acmag]=1
ac lin 3 1k 10k
let tv = -v(o)/v(n)
set tv_plot = $curplot
alter @vz[acmag]=0
alter @iz[acmag]=1
ac lin 3 1k 10k
let ti = -i(vz)/(1 + i(vz))
let tv = {$tv_plot}.tv_missing
.include ../../../benches/lib/middlebrook.sp
let t_mag = mag(loop_gain[2])
let t_phase = 180*cph(loop_gain[2])/pi
let tv_mag = mag(tv[2])
echo "t_mag = $&t_mag"
echo "t_phase = $&t_phase"
echo "tv_mag = $&tv_mag"
.endc
.end
