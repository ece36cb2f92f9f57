* leaf with a quoted parameter and a continuation line
.subckt leaf d s b
XM1 d b s b sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
+ ad='int((nf+1)/2) * W/nf * 0.29' nf=1
.ends
