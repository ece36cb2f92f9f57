* return ratio of a loop broken by a series voltage source and a shunt current source (Tian's method)
* tian_vin: differential voltage on the amplifier side of the break, voltage-injection run
* tian_vout: differential voltage on the network side of the break, same run
* tian_iout: differential current from the network side into the break, current-injection run of unit current
let tian_tv = -tian_vout/tian_vin
let tian_ti = -tian_iout/(1 + tian_iout)
let loop_gain = (tian_tv*tian_ti - 1)/(tian_tv + tian_ti + 2)
