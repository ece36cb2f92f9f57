* tolerances of the clocked whole-channel transients
* the rejection hangs on how finely the phase edges are stepped, so trtol is tightened and the
* other tolerances keep ngspice's defaults; the converged records scale trtol down
.param tolerance_scale=1
.options trtol={1*tolerance_scale}
