* a wiring capacitor whose value is not a number
.subckt garbled a b
Cw0 a b twelve
.ends garbled
