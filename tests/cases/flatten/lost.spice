* an include that is not there
.include nowhere.spice
.subckt top in out vss
.ends
