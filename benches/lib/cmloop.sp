* common-mode return ratio from the closed-loop transfer cm_closed of the op-amp's vcm pin to its output
* common mode; holds where vcm enters the common-mode error amplifier as the sensed output does
let loop_gain = cm_closed/(1 - cm_closed)
