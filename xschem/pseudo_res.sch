v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=vpr}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=vcm}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=vss}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=vdd}
C {opin.sym} -200 -120 0 0 {name=p7 lab=copy}
T {copy: a follower and a matched diode rebuild a at low impedance, since the amplifier input can carry no current} -200 -550 0 0 0.2 0.2 {}
T {vss: return of the replica sinks; vpr is the gate line of those sinks and sets each replica current} -200 -580 0 0 0.2 0.2 {}
T {standard-threshold pfet_01v8: an lvt half leaks more at zero gate drive (14 pA at ff_hot) than the 33 fA it must carry} -200 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MA W=0.42 L=20 model=pfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=a}
T {half at the amplifier input, gate a replica voltage below copy; its well stays on a, since at ff_hot its drain junction to the well carries more than the channel and is the path from mid to a} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MB W=0.42 L=20 model=pfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=gb}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=b}
T {half at the output, gate follows b} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MRA W=0.42 L=20 mult=50 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=copy}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=ga}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=ga}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=copy}
T {replica of MA, 50 units in parallel, hung from copy} 560 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNA W=0.42 L=15 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=ga}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MRB W=0.42 L=20 mult=50 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=b}
T {replica of MB, hangs from b} 1080 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNB W=0.42 L=15 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MCL W=0.42 L=2 model=pfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=mcl}
C {lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=mcl}
T {common-mode clamps, two diodes each, so that 300 mV of mains at ff_hot leaves them off; one diode conducted on every peak, and its mismatch walked the outputs} 40 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 220 0 0 {name=MCH W=0.42 L=2 model=pfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=mch}
C {lab_pin.sym} 240 220 0 0 {name=l31 sig_type=std_logic lab=mch}
C {lab_pin.sym} 280 220 0 0 {name=l32 sig_type=std_logic lab=copy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MF W=0.42 L=4 mult=1 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 20 470 0 0 {name=l101 sig_type=std_logic lab=boot}
C {lab_pin.sym} 20 530 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 500 0 0 {name=l103 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 500 0 0 {name=l104 sig_type=std_logic lab=boot}
T {lvt follower on a, lvt for headroom below vdd} 40 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 500 0 0 {name=MD W=0.42 L=4 mult=1 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 280 470 0 0 {name=l105 sig_type=std_logic lab=boot}
C {lab_pin.sym} 280 530 0 0 {name=l106 sig_type=std_logic lab=copy}
C {lab_pin.sym} 240 500 0 0 {name=l107 sig_type=std_logic lab=copy}
C {lab_pin.sym} 280 500 0 0 {name=l108 sig_type=std_logic lab=boot}
T {diode matched to MF at the same current, so copy sits at a} 300 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 500 0 0 {name=MPC W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 470 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 530 0 0 {name=l110 sig_type=std_logic lab=pc}
C {lab_pin.sym} 500 500 0 0 {name=l111 sig_type=std_logic lab=pc}
C {lab_pin.sym} 540 500 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {diode of the follower sources} 560 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 500 0 0 {name=MPS1 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 470 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 530 0 0 {name=l114 sig_type=std_logic lab=boot}
C {lab_pin.sym} 760 500 0 0 {name=l115 sig_type=std_logic lab=pc}
C {lab_pin.sym} 800 500 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {two sources into boot, one for MF and one for MD} 820 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 500 0 0 {name=MPS2 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 470 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 530 0 0 {name=l118 sig_type=std_logic lab=boot}
C {lab_pin.sym} 1020 500 0 0 {name=l119 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1060 500 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=MNC W=4 L=1 mult=10 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 470 0 0 {name=l121 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1320 530 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 500 0 0 {name=l123 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1320 500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {ten units on vpr, some 0.4 nA at tt, so that the lvt follower keeps 0.1 V of drive over its leakage at ff_hot} 1340 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=MNS W=4 L=1 mult=10 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1580 470 0 0 {name=l125 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1580 530 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 500 0 0 {name=l127 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 1580 500 0 0 {name=l128 sig_type=std_logic lab=vss}
T {sink of the MD branch, as MNC} 1600 430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MCL2 W=0.42 L=2 model=pfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 690 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 750 0 0 {name=l102 sig_type=std_logic lab=mcl}
C {lab_pin.sym} -20 720 0 0 {name=l103 sig_type=std_logic lab=mcl}
C {lab_pin.sym} 20 720 0 0 {name=l104 sig_type=std_logic lab=vcm}
T {second diode of each clamp} 40 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 720 0 0 {name=MCH2 W=0.42 L=2 model=pfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 690 0 0 {name=l105 sig_type=std_logic lab=mch}
C {lab_pin.sym} 280 750 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 720 0 0 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 720 0 0 {name=l108 sig_type=std_logic lab=copy}
