* tolerances of the notch core's transients, driven from sources
* the rejection hangs on how finely the phase edges are stepped, so trtol is tightened and the
* other tolerances keep ngspice's defaults; the converged records scale trtol down
.param tolerance_scale=1
.options trtol={2*tolerance_scale}
