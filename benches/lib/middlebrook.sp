* return ratio from a voltage-injection ratio tv and a current-injection ratio ti, both taken at
* the same break point; exact for a single loop whatever the impedances on either side
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
