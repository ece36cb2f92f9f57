* an ideal source inside the cell
.subckt top in out vss
vbias in vss 1
.ends
