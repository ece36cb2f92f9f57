magic
tech sky130A
magscale 1 2
timestamp 1
<< metal1 >>
rect 0 0 100 100
rect 120 0 220 100
<< end >>
