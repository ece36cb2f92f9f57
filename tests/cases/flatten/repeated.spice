* a subcircuit of the project's own repeated with m=
.subckt top in out vss
xleaf in out vss leaf m=2
.ends
