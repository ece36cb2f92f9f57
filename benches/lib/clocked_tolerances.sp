* tolerances of the clocked whole-channel transients
* the rejection hangs on how finely the phase edges are stepped, so trtol is tightened and the
* other tolerances keep ngspice's defaults; the converged records scale trtol down
* klu takes a quarter off the run; its operating point was tried at tt, ss_cold and ff_hot, and
* it is not used more widely because it failed the operating point of the settling bench
.param tolerance_scale=1
.options klu trtol={1*tolerance_scale}
