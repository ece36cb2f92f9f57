* smallest gap between the two clock phases, in both orders, taken at vdd/2
* a line counts as on while its phase is high or its complement low, as a transmission gate sees it
* set nonoverlap_from to the start of a settled cycle; vectors phi1 phi1b phi2 phi2b and vdd must exist
let nonoverlap_half = v(vdd)[0]/2
let nonoverlap_on1 = (v(phi1) + v(vdd) - v(phi1b) + abs(v(phi1) - v(vdd) + v(phi1b)))/2
let nonoverlap_on2 = (v(phi2) + v(vdd) - v(phi2b) + abs(v(phi2) - v(vdd) + v(phi2b)))/2

* both phases on at once has no gap to give
let nonoverlap_both = (nonoverlap_on1 + nonoverlap_on2 - abs(nonoverlap_on1 - nonoverlap_on2))/2
meas tran nonoverlap_peak max nonoverlap_both from=$&nonoverlap_from
if nonoverlap_peak > nonoverlap_half
  echo "Error: phases overlap"
end

meas tran nonoverlap_fall1 when nonoverlap_on1=$&nonoverlap_half fall=1 td=$&nonoverlap_from
meas tran nonoverlap_rise2 when nonoverlap_on2=$&nonoverlap_half rise=1 td=$&nonoverlap_fall1
meas tran nonoverlap_fall2 when nonoverlap_on2=$&nonoverlap_half fall=1 td=$&nonoverlap_from
meas tran nonoverlap_rise1 when nonoverlap_on1=$&nonoverlap_half rise=1 td=$&nonoverlap_fall2
let nonoverlap_12 = nonoverlap_rise2 - nonoverlap_fall1
let nonoverlap_21 = nonoverlap_rise1 - nonoverlap_fall2
let nonoverlap_ns = 1e9*(nonoverlap_12 + nonoverlap_21 - abs(nonoverlap_12 - nonoverlap_21))/2
