v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -640 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -600 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 -560 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -520 0 0 {name=p8 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -800 0 0 {name=M1
L=8
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -830 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 -770 0 1 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 220 -800 0 1 {name=l4 lab=vdd}
T {reference diode, 0.5 uA sunk by the bias block} 260 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -800 0 0 {name=M2
L=8
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l8 lab=vdd}
T {tail 0.5 uA} 660 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -800 0 0 {name=M3
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l10 lab=foldn}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l12 lab=tail}
T {input pair, n-well on the common source} 1060 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -800 0 0 {name=M4
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -830 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l14 lab=foldp}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 1420 -800 0 1 {name=l16 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -800 0 0 {name=M5
L=8
W=6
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
C {devices/lab_pin.sym} 1820 -830 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 1780 -800 0 0 {name=l18 lab=cmfb}
C {devices/lab_pin.sym} 1820 -770 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1820 -800 0 1 {name=l20 lab=vss}
T {folding sinks, wide for a low vdsat} 1860 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -800 0 0 {name=M6
L=8
W=6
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
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l22 lab=cmfb}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M7
L=4
W=4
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
C {devices/lab_pin.sym} 220 -530 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l27 lab=foldn}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l28 lab=vss}
T {n cascodes} 260 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M8
L=4
W=4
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
C {devices/lab_pin.sym} 620 -530 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l31 lab=foldp}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -500 0 0 {name=M9
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l34 lab=topn}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l36 lab=vdd}
T {output sources, about 0.15 uA} 1060 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -500 0 0 {name=M10
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l38 lab=topp}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l39 lab=ibias}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=M11
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l41 lab=topn}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l42 lab=outn}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l43 lab=vbpc}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l44 lab=vdd}
T {p cascodes} 1860 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -500 0 0 {name=M12
L=4
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l45 lab=topp}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l46 lab=outp}
C {devices/lab_pin.sym} 2180 -500 0 0 {name=l47 lab=vbpc}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=M13
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l50 lab=ctail1}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l51 lab=ibias}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l52 lab=vdd}
T {cmfb tails} 260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=M14
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l54 lab=ctail2}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l55 lab=ibias}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M15
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l57 lab=ctail1}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l59 lab=outp}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l60 lab=ctail1}
T {cmfb pairs compare each output with vcm} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M16
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l61 lab=ctail1}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l62 lab=cmfb}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l64 lab=ctail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -200 0 0 {name=M17
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l65 lab=ctail2}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l68 lab=ctail2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -200 0 0 {name=M18
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l69 lab=ctail2}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l70 lab=cmfb}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l71 lab=vcm}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l72 lab=ctail2}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M19
L=8
W=2.6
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
C {devices/lab_pin.sym} 220 70 0 1 {name=l73 lab=cmfb}
C {devices/lab_pin.sym} 180 100 0 0 {name=l74 lab=cmfb}
C {devices/lab_pin.sym} 220 130 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l76 lab=vss}
T {cmfb diode, 2.6 wide so that the outputs rest at vcm} 260 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M20
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 70 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 1 {name=l78 lab=vbnc}
C {devices/lab_pin.sym} 580 100 0 0 {name=l79 lab=ibias}
C {devices/lab_pin.sym} 620 100 0 1 {name=l80 lab=vdd}
T {cascode bias current} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M21
L=10
W=0.5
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=l81 lab=vbnc}
C {devices/lab_pin.sym} 980 100 0 0 {name=l82 lab=vbnc}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l83 lab=nstack1}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l84 lab=vss}
T {stacked diode puts the folding nodes near 0.2 V, which leaves the output 550 mV of swing} 1060 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M22
L=10
W=0.5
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
C {devices/lab_pin.sym} 1420 70 0 1 {name=l85 lab=nstack1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l86 lab=vbnc}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l88 lab=vss}
T {W 0.5, clear of the 0.42 bin that fails at ss} 1460 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M23
L=10
W=0.5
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
C {devices/lab_pin.sym} 1820 70 0 1 {name=l89 lab=vbpc}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l90 lab=vbnc}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l91 lab=nstack2}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l92 lab=vss}
T {copy of the stack sinks the p cascode bias} 1860 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M24
L=10
W=0.5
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
C {devices/lab_pin.sym} 2220 70 0 1 {name=l93 lab=nstack2}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l94 lab=vbnc}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M25
L=12
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 220 430 0 1 {name=l98 lab=vbpc}
C {devices/lab_pin.sym} 180 400 0 0 {name=l99 lab=vbpc}
C {devices/lab_pin.sym} 220 400 0 1 {name=l100 lab=vdd}
T {weak diode for the p cascode gate} 260 350 0 0 0.2 0.2 {}
