v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=ph}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=phb}
C {devices/iopin.sym} -400 -640 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -600 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -800 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l2 lab=ph}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 lab=vss}
T {minimum size keeps the injected charge near 1 fC} 260 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l5 lab=b}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l7 lab=phb}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l8 lab=vdd}
T {standard-threshold p device leaks less when off} 660 -850 0 0 0.2 0.2 {}
