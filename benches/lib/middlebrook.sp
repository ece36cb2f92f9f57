* return ratio of a loop broken by a series voltage source and a shunt current source at one point
* tv = -vy/vx from the voltage-injection run and ti = iy/ix from the current-injection run, where
* x is the side the loop signal enters after the break and ix, iy split the injected current
* exact for a single loop whatever the impedances on either side of the break
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
