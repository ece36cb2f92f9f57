v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=a}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=b}
C {ipin.sym} -200 -200 0 0 {name=p5 lab=vpr}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=cm_rstb}
C {opin.sym} -200 -120 0 0 {name=p7 lab=rst}
C {opin.sym} -200 -80 0 0 {name=p8 lab=rstb}
T {a and b are the amplifier outputs and see only MOS gates} -200 -620 0 0 0.2 0.2 {}
T {sw rises once the outputs stand about 0.8 V or more apart, and a normal signal stays below 0.5 V} -200 -590 0 0 0.2 0.2 {}
T {rst is the OR of the overload and the common-mode reset of cm_detect} -200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS W=0.42 L=15 mult=20 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=sw}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {pulls sw down with 20 sinks of the vpr line, as the tails of cm_detect} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CS W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 sig_type=std_logic lab=sw}
C {lab_pin.sym} 260 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {1 pF: sw takes about 30 ms to fall back after the kick, which holds the reset while the inputs settle} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPM W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l8 sig_type=std_logic lab=m}
C {lab_pin.sym} 500 0 0 0 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 540 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {stack current into m, copied onto sw} 560 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPC W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=sw}
C {lab_pin.sym} 760 0 0 0 {name=l13 sig_type=std_logic lab=m}
C {lab_pin.sym} 800 0 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MA W=0.42 L=15 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l15 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 30 0 0 {name=l16 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1020 0 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {a above b: a gate and a diode in series, long to keep the current of a normal swing far below the sinks} 1080 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MB W=0.42 L=15 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l19 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1320 30 0 0 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 1280 0 0 0 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1320 0 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MC W=0.42 L=15 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 220 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 220 0 0 {name=l26 sig_type=std_logic lab=vss}
T {b above a, the same} 40 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MD W=0.42 L=15 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 190 0 0 {name=l27 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 250 0 0 {name=l28 sig_type=std_logic lab=a}
C {lab_pin.sym} 240 220 0 0 {name=l29 sig_type=std_logic lab=xb}
C {lab_pin.sym} 280 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 220 0 0 {name=CK W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 190 0 0 {name=l31 sig_type=std_logic lab=sw}
C {lab_pin.sym} 520 250 0 0 {name=l32 sig_type=std_logic lab=over}
T {0.5 pF from over: once sw crosses, over kicks it about a third of vdd further, so the reset neither hovers at the threshold nor chatters} 560 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MP1 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l34 sig_type=std_logic lab=ok}
C {lab_pin.sym} 760 220 0 0 {name=l35 sig_type=std_logic lab=sw}
C {lab_pin.sym} 800 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {two inverters square the slow edge of sw} 820 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MN1 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 190 0 0 {name=l37 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1060 250 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l39 sig_type=std_logic lab=sw}
C {lab_pin.sym} 1060 220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MP2 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 250 0 0 {name=l42 sig_type=std_logic lab=over}
C {lab_pin.sym} 1280 220 0 0 {name=l43 sig_type=std_logic lab=ok}
C {lab_pin.sym} 1320 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN2 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 410 0 0 {name=l45 sig_type=std_logic lab=over}
C {lab_pin.sym} 20 470 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l47 sig_type=std_logic lab=ok}
C {lab_pin.sym} 20 440 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=MP3 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 410 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 240 440 0 0 {name=l51 sig_type=std_logic lab=ok}
C {lab_pin.sym} 280 440 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {either input low asserts the reset} 300 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=MP4 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 410 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 470 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 440 0 0 {name=l55 sig_type=std_logic lab=cm_rstb}
C {lab_pin.sym} 540 440 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MN3 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 410 0 0 {name=l57 sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 470 0 0 {name=l58 sig_type=std_logic lab=nx}
C {lab_pin.sym} 760 440 0 0 {name=l59 sig_type=std_logic lab=ok}
C {lab_pin.sym} 800 440 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MN4 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 410 0 0 {name=l61 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1060 470 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 440 0 0 {name=l63 sig_type=std_logic lab=cm_rstb}
C {lab_pin.sym} 1060 440 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MP5 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 410 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 470 0 0 {name=l66 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1280 440 0 0 {name=l67 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1320 440 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MN5 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 630 0 0 {name=l69 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 690 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l71 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 660 0 0 {name=l72 sig_type=std_logic lab=vss}
