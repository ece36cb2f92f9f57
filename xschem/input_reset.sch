v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=oa}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=ob}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=rst}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=rstb}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=vcm}
C {iopin.sym} -200 -80 0 0 {name=p8 lab=vss}
C {ipin.sym} -200 -40 0 0 {name=p9 lab=ca}
C {ipin.sym} -200 0 0 0 {name=p10 lab=cb}
T {MPA and MPB are lvt, because their gate drive is only vcm; an nfet on the gate leaked 72 fA to the substrate at ff_hot} -200 -560 0 0 0.2 0.2 {}
T {minimum devices: about 1 fC of channel charge reaches each gate} -200 -590 0 0 0.2 0.2 {}
T {each series pair shorts one feedback capacitor, so the gate returns to its own output level} -200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPA W=0.42 L=0.5 mult=1 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=ma}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=ca}
T {n-well on ca, the copy of gate a in pseudo_res, so that its junction on the gate stays near zero bias under mains common mode; on vcm it rectified 300 mV of mains at ff_hot} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNA W=0.42 L=0.5 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=oa}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=ma}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {keeps the output off that n-well, which a swing 0.5 V above vcm would forward-bias} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNC W=0.42 L=0.5 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=ma}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {holds the middle node at vcm while open, so it neither floats nor drives MPA} 560 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MPB W=0.42 L=0.5 mult=1 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=mb}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=cb}
T {the same on the other gate, so the injected charge is common mode} 820 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNB W=0.42 L=0.5 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MND W=0.42 L=0.5 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
