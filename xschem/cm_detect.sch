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
C {ipin.sym} -200 -200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 -160 0 0 {name=p6 lab=vpr}
C {opin.sym} -200 -120 0 0 {name=p7 lab=rst}
C {opin.sym} -200 -80 0 0 {name=p8 lab=rstb}
T {the window spans the standing common mode of the gates, whose mismatch spread is about 10 mV rms} -200 -560 0 0 0.2 0.2 {}
T {window: n Ut ln 6 for both gates together, n Ut ln 11 for one gate alone} -200 -590 0 0 0.2 0.2 {}
T {a and b are the amplifier inputs and see only MOS gates} -200 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT1 W=0.42 L=15 mult=20 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail of the nfet pair, 20 sinks of the vpr line, about 30 pA} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNT2 W=0.42 L=15 mult=20 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {the same for the pfet tail} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MPD W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPT W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=tp}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pfet tail} 820 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN1 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=a}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {high side: each gate against vcm, 20 um2 for matching at picoamperes} 1080 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN2 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN3 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=rn}
C {lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=tn}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {two vcm devices, as many as gate devices} 40 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 220 0 0 {name=MN4 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=rn}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=tn}
C {lab_pin.sym} 240 220 0 0 {name=l31 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 280 220 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MP1 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 250 0 0 {name=l34 sig_type=std_logic lab=sn}
C {lab_pin.sym} 500 220 0 0 {name=l35 sig_type=std_logic lab=sn}
C {lab_pin.sym} 540 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {standard-threshold loads; an lvt unit leaks more than the tail at ff_hot} 560 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 220 0 0 {name=MP2 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 190 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 250 0 0 {name=l38 sig_type=std_logic lab=rn}
C {lab_pin.sym} 760 220 0 0 {name=l39 sig_type=std_logic lab=rn}
C {lab_pin.sym} 800 220 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MP3 W=2 L=10 mult=6 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 190 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 250 0 0 {name=l42 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1020 220 0 0 {name=l43 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1060 220 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {six units: hi falls once the gate side carries six times the vcm side} 1080 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 220 0 0 {name=MP5 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 190 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 250 0 0 {name=l46 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1280 220 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1320 220 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {copy of the gate side} 1340 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN5 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 470 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=fn}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=MN6 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 410 0 0 {name=l53 sig_type=std_logic lab=hi}
C {lab_pin.sym} 280 470 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 440 0 0 {name=l55 sig_type=std_logic lab=fn}
C {lab_pin.sym} 280 440 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 440 0 0 {name=CH W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l57 sig_type=std_logic lab=hi}
C {lab_pin.sym} 520 470 0 0 {name=l58 sig_type=std_logic lab=vss}
T {1 pF: half a 50 Hz period at the whole tail moves hi by 0.3 V} 560 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 440 0 0 {name=MP6 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 410 0 0 {name=l59 sig_type=std_logic lab=tp}
C {lab_pin.sym} 800 470 0 0 {name=l60 sig_type=std_logic lab=sp}
C {lab_pin.sym} 760 440 0 0 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 440 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {low side: the pfet pair mirrors the high side} 820 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MP7 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 410 0 0 {name=l63 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1060 470 0 0 {name=l64 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 440 0 0 {name=l65 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 440 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 440 0 0 {name=MP8 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 410 0 0 {name=l67 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1320 470 0 0 {name=l68 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1280 440 0 0 {name=l69 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 440 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MP9 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 630 0 0 {name=l71 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 690 0 0 {name=l72 sig_type=std_logic lab=rp}
C {lab_pin.sym} -20 660 0 0 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 660 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MN7 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 630 0 0 {name=l75 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 690 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l77 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 660 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MN8 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 630 0 0 {name=l79 sig_type=std_logic lab=rp}
C {lab_pin.sym} 540 690 0 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 660 0 0 {name=l81 sig_type=std_logic lab=rp}
C {lab_pin.sym} 540 660 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MN9 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 630 0 0 {name=l83 sig_type=std_logic lab=lo}
C {lab_pin.sym} 800 690 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 660 0 0 {name=l85 sig_type=std_logic lab=sp}
C {lab_pin.sym} 800 660 0 0 {name=l86 sig_type=std_logic lab=vss}
T {sinks the gate side from lo} 820 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MN10 W=2 L=10 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 630 0 0 {name=l87 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1060 690 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l89 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1060 660 0 0 {name=l90 sig_type=std_logic lab=vss}
T {copy of the vcm side} 1080 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 660 0 0 {name=MP10 W=2 L=10 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 630 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 690 0 0 {name=l92 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1280 660 0 0 {name=l93 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1320 660 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MP11 W=2 L=10 mult=6 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 850 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l96 sig_type=std_logic lab=lo}
C {lab_pin.sym} -20 880 0 0 {name=l97 sig_type=std_logic lab=fp}
C {lab_pin.sym} 20 880 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {six units into lo} 40 810 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 880 0 0 {name=CL W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 260 850 0 0 {name=l99 sig_type=std_logic lab=lo}
C {lab_pin.sym} 260 910 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 880 0 0 {name=MP13 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 850 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 910 0 0 {name=l102 sig_type=std_logic lab=trig}
C {lab_pin.sym} 500 880 0 0 {name=l103 sig_type=std_logic lab=hi}
C {lab_pin.sym} 540 880 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {either side low asserts the reset} 560 810 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 880 0 0 {name=MP14 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 850 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 910 0 0 {name=l106 sig_type=std_logic lab=trig}
C {lab_pin.sym} 760 880 0 0 {name=l107 sig_type=std_logic lab=lo}
C {lab_pin.sym} 800 880 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MN11 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 850 0 0 {name=l109 sig_type=std_logic lab=trig}
C {lab_pin.sym} 1060 910 0 0 {name=l110 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1020 880 0 0 {name=l111 sig_type=std_logic lab=hi}
C {lab_pin.sym} 1060 880 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 880 0 0 {name=MN12 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 850 0 0 {name=l113 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1320 910 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 880 0 0 {name=l115 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1320 880 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP15 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 1070 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l118 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 1100 0 0 {name=l119 sig_type=std_logic lab=trig}
C {lab_pin.sym} 20 1100 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {three inverters square the slow edge of trig} 40 1030 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1100 0 0 {name=MN13 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 1070 0 0 {name=l121 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 1130 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 1100 0 0 {name=l123 sig_type=std_logic lab=trig}
C {lab_pin.sym} 280 1100 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1100 0 0 {name=MP16 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 1070 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1130 0 0 {name=l126 sig_type=std_logic lab=rst}
C {lab_pin.sym} 500 1100 0 0 {name=l127 sig_type=std_logic lab=t1}
C {lab_pin.sym} 540 1100 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 1100 0 0 {name=MN14 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 1070 0 0 {name=l129 sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 1130 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 1100 0 0 {name=l131 sig_type=std_logic lab=t1}
C {lab_pin.sym} 800 1100 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1100 0 0 {name=MP17 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 1070 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 1130 0 0 {name=l134 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 1100 0 0 {name=l135 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 1100 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=MN15 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 1070 0 0 {name=l137 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1320 1130 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l139 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1320 1100 0 0 {name=l140 sig_type=std_logic lab=vss}
