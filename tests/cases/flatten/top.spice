* top level: two copies of one middle level, and one capacitor
.include mid.spice
.subckt top in out vss
xm1 in mid vss middle
xm2 mid out vss middle
cload out vss 1p
.ends
