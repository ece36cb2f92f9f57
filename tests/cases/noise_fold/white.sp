fold-over of a known density: white
vin in 0 dc 0 ac 1
r1 in out 1k

.control
op
set fold_output = "v(out)"
set fold_source = vin
let fold_fclk = 2000
let fold_kmax = 20
let fold_low = 0.5
let fold_high = 150
let fold_gain = 1
.include ../../../benches/lib/fold.sp
echo "fold_uvrms = $&fold_uvrms"
.endc
.end
