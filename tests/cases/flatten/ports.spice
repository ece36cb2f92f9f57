* an instance with one node too few
.subckt top in out vss
xleaf in out leaf
.ends
