v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -480 0 0 {name=p4 lab=phi1}
C {devices/opin.sym} -400 -440 0 0 {name=p5 lab=phi1b}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=phi2}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=phi2b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MIp
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 20 -630 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l9 lab=clkb}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MIn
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
C {devices/lab_pin.sym} 20 -510 0 1 {name=l12 lab=clkb}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MN1pa
L=1
W=0.84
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
C {devices/lab_pin.sym} 420 -630 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l17 lab=stack1}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l18 lab=clkb}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l19 lab=vdd}
T {lvt stack, L = 1 keeps its leakage at ff_hot near 3 nA} 490 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -520 0 0 {name=MN1pb
L=1
W=0.84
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
C {devices/lab_pin.sym} 420 -550 0 1 {name=l20 lab=stack1}
C {devices/lab_pin.sym} 420 -490 0 1 {name=l21 lab=latch1}
C {devices/lab_pin.sym} 380 -520 0 0 {name=l22 lab=delayed2}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -400 0 0 {name=MN1na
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
C {devices/lab_pin.sym} 340 -430 0 1 {name=l24 lab=latch1}
C {devices/lab_pin.sym} 340 -370 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 300 -400 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 340 -400 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 -400 0 0 {name=MN1nb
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
C {devices/lab_pin.sym} 500 -430 0 1 {name=l28 lab=latch1}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l30 lab=delayed2}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MS1ap
L=8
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
C {devices/lab_pin.sym} 420 -230 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l33 lab=slow1}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=latch1}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l35 lab=vdd}
T {L = 8 sets the non-overlap with the capacitor, about 100 ns a stage at ff_hot} 490 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MS1an
L=8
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
C {devices/lab_pin.sym} 420 -110 0 1 {name=l36 lab=slow1}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l38 lab=latch1}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -140 0 0 {name=C1a model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -170 0 1 {name=l40 lab=slow1}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l41 lab=vss}
T {about 0.29 pF} 760 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MS1bp
L=8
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
C {devices/lab_pin.sym} 920 -230 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l43 lab=delayed1}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l44 lab=slow1}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -80 0 0 {name=MS1bn
L=8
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
C {devices/lab_pin.sym} 920 -110 0 1 {name=l46 lab=delayed1}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 880 -80 0 0 {name=l48 lab=slow1}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -140 0 0 {name=C1b model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l50 lab=delayed1}
C {devices/lab_pin.sym} 1200 -110 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MW1p
L=2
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l53 lab=sharp1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l54 lab=delayed1}
C {devices/lab_pin.sym} 420 200 0 1 {name=l55 lab=vdd}
T {weak squaring stage} 490 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MW1n
L=2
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
C {devices/lab_pin.sym} 420 290 0 1 {name=l56 lab=sharp1}
C {devices/lab_pin.sym} 420 350 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 380 320 0 0 {name=l58 lab=delayed1}
C {devices/lab_pin.sym} 420 320 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MB1p
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 720 230 0 1 {name=l61 lab=buffer1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l62 lab=sharp1}
C {devices/lab_pin.sym} 720 200 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=MB1n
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
C {devices/lab_pin.sym} 720 290 0 1 {name=l64 lab=buffer1}
C {devices/lab_pin.sym} 720 350 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 680 320 0 0 {name=l66 lab=sharp1}
C {devices/lab_pin.sym} 720 320 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MO1bp
L=0.35
W=4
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l69 lab=phi1b}
C {devices/lab_pin.sym} 980 200 0 0 {name=l70 lab=buffer1}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l71 lab=vdd}
T {drives 0.2 pF of switch gates} 1090 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MO1bn
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 290 0 1 {name=l72 lab=phi1b}
C {devices/lab_pin.sym} 1020 350 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 980 320 0 0 {name=l74 lab=buffer1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MT1n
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l76 lab=sharp1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l77 lab=matched1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 1 {name=l79 lab=vss}
T {always-on pass gate for delay matching} 490 580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=MT1p
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 420 690 0 1 {name=l80 lab=sharp1}
C {devices/lab_pin.sym} 420 750 0 1 {name=l81 lab=matched1}
C {devices/lab_pin.sym} 380 720 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MO1p
L=0.35
W=4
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
C {devices/lab_pin.sym} 1020 570 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l85 lab=phi1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l86 lab=matched1}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 720 0 0 {name=MO1n
L=0.15
W=2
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
C {devices/lab_pin.sym} 1020 690 0 1 {name=l88 lab=phi1}
C {devices/lab_pin.sym} 1020 750 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 980 720 0 0 {name=l90 lab=matched1}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -600 0 0 {name=MN2pa
L=1
W=0.84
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
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l93 lab=stack2}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -520 0 0 {name=MN2pb
L=1
W=0.84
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
C {devices/lab_pin.sym} 1620 -550 0 1 {name=l96 lab=stack2}
C {devices/lab_pin.sym} 1620 -490 0 1 {name=l97 lab=latch2}
C {devices/lab_pin.sym} 1580 -520 0 0 {name=l98 lab=delayed1}
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -400 0 0 {name=MN2na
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
C {devices/lab_pin.sym} 1540 -430 0 1 {name=l100 lab=latch2}
C {devices/lab_pin.sym} 1540 -370 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 1540 -400 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -400 0 0 {name=MN2nb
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
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l104 lab=latch2}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l106 lab=delayed1}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MS2ap
L=8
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
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l109 lab=slow2}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l110 lab=latch2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -80 0 0 {name=MS2an
L=8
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
C {devices/lab_pin.sym} 1620 -110 0 1 {name=l112 lab=slow2}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1580 -80 0 0 {name=l114 lab=latch2}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -140 0 0 {name=C2a model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l116 lab=slow2}
C {devices/lab_pin.sym} 1900 -110 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=MS2bp
L=8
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
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l119 lab=delayed2}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l120 lab=slow2}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -80 0 0 {name=MS2bn
L=8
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
C {devices/lab_pin.sym} 2120 -110 0 1 {name=l122 lab=delayed2}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2080 -80 0 0 {name=l124 lab=slow2}
C {devices/lab_pin.sym} 2120 -80 0 1 {name=l125 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -140 0 0 {name=C2b model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l126 lab=delayed2}
C {devices/lab_pin.sym} 2400 -110 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MW2p
L=2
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
C {devices/lab_pin.sym} 1620 170 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l129 lab=sharp2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l130 lab=delayed2}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=MW2n
L=2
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
C {devices/lab_pin.sym} 1620 290 0 1 {name=l132 lab=sharp2}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l134 lab=delayed2}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MB2p
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1920 170 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l137 lab=buffer2}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l138 lab=sharp2}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 320 0 0 {name=MB2n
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
C {devices/lab_pin.sym} 1920 290 0 1 {name=l140 lab=buffer2}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1880 320 0 0 {name=l142 lab=sharp2}
C {devices/lab_pin.sym} 1920 320 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MO2bp
L=0.35
W=4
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l145 lab=phi2b}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l146 lab=buffer2}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=MO2bn
L=0.15
W=2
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
C {devices/lab_pin.sym} 2220 290 0 1 {name=l148 lab=phi2b}
C {devices/lab_pin.sym} 2220 350 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 2180 320 0 0 {name=l150 lab=buffer2}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MT2n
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
C {devices/lab_pin.sym} 1620 570 0 1 {name=l152 lab=sharp2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l153 lab=matched2}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 720 0 0 {name=MT2p
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1620 690 0 1 {name=l156 lab=sharp2}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l157 lab=matched2}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l159 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 600 0 0 {name=MO2p
L=0.35
W=4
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
C {devices/lab_pin.sym} 2220 570 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l161 lab=phi2}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l162 lab=matched2}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 720 0 0 {name=MO2n
L=0.15
W=2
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
C {devices/lab_pin.sym} 2220 690 0 1 {name=l164 lab=phi2}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2180 720 0 0 {name=l166 lab=matched2}
C {devices/lab_pin.sym} 2220 720 0 1 {name=l167 lab=vss}
