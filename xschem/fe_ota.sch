v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -200 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -160 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=ibias}
C {ipin.sym} -200 -80 0 0 {name=p8 lab=vcm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPD W=32 L=4 mult=4 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {reference diode, 1.5 uA sunk by the bias block} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP0 W=32 L=4 mult=8 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=cs}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail, 3 uA; every current unit on ibias is 32 um wide, so that the tail stays saturated with the inputs 0.3 V above rest at ss_cold} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP1 W=100 L=4 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=cs}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=f1}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=cs}
T {input pair, weak inversion; n-well on the common source} 560 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 0 0 0 {name=MP2 W=100 L=4 nf=4 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=cs}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=f2}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=cs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MP5 W=32 L=4 mult=4 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {output branch source, 1.5 uA; cascodes 16 um wide for a low saturation voltage on the high output} 1080 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MP6 W=32 L=4 mult=4 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MP7 W=16 L=2 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l25 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 250 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 220 0 0 {name=l27 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=MP8 W=16 L=2 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 240 220 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 280 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MN9 W=4 L=8 mult=5 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 190 0 0 {name=l33 sig_type=std_logic lab=f1}
C {lab_pin.sym} 540 250 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {folding sink, 3 uA, long for low gm; 4 um wide so it saturates at 0.1 V under the low output at ff_hot} 560 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MN10 W=4 L=8 mult=5 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 190 0 0 {name=l37 sig_type=std_logic lab=f2}
C {lab_pin.sym} 800 250 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 800 220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MN11 W=16 L=2 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1060 190 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 250 0 0 {name=l42 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1020 220 0 0 {name=l43 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1060 220 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MN12 W=16 L=2 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1320 190 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1320 250 0 0 {name=l46 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1280 220 0 0 {name=l47 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1320 220 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=MPC0 W=32 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 410 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l50 sig_type=std_logic lab=ca}
C {lab_pin.sym} -20 440 0 0 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 440 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {common-mode sense, two pairs against vcm, 3 um wide so that a tail stays saturated when one device takes all of it at ss_cold} 40 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=MPC5 W=32 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 410 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l54 sig_type=std_logic lab=cb}
C {lab_pin.sym} 240 440 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 440 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=MPC1 W=3 L=10 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 540 410 0 0 {name=l57 sig_type=std_logic lab=ca}
C {lab_pin.sym} 540 470 0 0 {name=l58 sig_type=std_logic lab=cx}
C {lab_pin.sym} 500 440 0 0 {name=l59 sig_type=std_logic lab=outp}
C {lab_pin.sym} 540 440 0 0 {name=l60 sig_type=std_logic lab=ca}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 440 0 0 {name=MPC2 W=3 L=10 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 800 410 0 0 {name=l61 sig_type=std_logic lab=ca}
C {lab_pin.sym} 800 470 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 760 440 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 440 0 0 {name=l64 sig_type=std_logic lab=ca}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 440 0 0 {name=MPC3 W=3 L=10 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1060 410 0 0 {name=l65 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1060 470 0 0 {name=l66 sig_type=std_logic lab=cx}
C {lab_pin.sym} 1020 440 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1060 440 0 0 {name=l68 sig_type=std_logic lab=cb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 440 0 0 {name=MPC4 W=3 L=10 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1320 410 0 0 {name=l69 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1320 470 0 0 {name=l70 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1280 440 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 440 0 0 {name=l72 sig_type=std_logic lab=cb}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MNCD W=4 L=8 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 630 0 0 {name=l73 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 690 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 660 0 0 {name=l75 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 660 0 0 {name=l76 sig_type=std_logic lab=vss}
T {one sink unit, the loop's share of a folding sink is five units} 40 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MNCX W=4 L=8 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 630 0 0 {name=l77 sig_type=std_logic lab=cx}
C {lab_pin.sym} 280 690 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 660 0 0 {name=l79 sig_type=std_logic lab=cx}
C {lab_pin.sym} 280 660 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 660 0 0 {name=MPB1 W=32 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 540 630 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 690 0 0 {name=l82 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 500 660 0 0 {name=l83 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 660 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {cascode gate bias; the 1.3 um nfet diode puts the folding nodes low enough for a 0.33 V output at ff_hot} 560 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MNB1 W=1.3 L=15 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 800 630 0 0 {name=l85 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 800 690 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 660 0 0 {name=l87 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 800 660 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 660 0 0 {name=MPB2 W=1 L=16 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1060 630 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 690 0 0 {name=l90 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1020 660 0 0 {name=l91 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1060 660 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 660 0 0 {name=MNB2 W=4 L=8 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1320 630 0 0 {name=l93 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1320 690 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 660 0 0 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1320 660 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN9F W=4 L=8 mult=3 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 850 0 0 {name=l950 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 910 0 0 {name=l951 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 880 0 0 {name=l952 sig_type=std_logic lab=nfix}
C {lab_pin.sym} 20 880 0 0 {name=l953 sig_type=std_logic lab=vss}
T {three of the eight sink units of each side on the fixed gate line nfix, so the common-mode loop drives ten units instead of sixteen} 40 810 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 880 0 0 {name=MN10F W=4 L=8 mult=3 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 850 0 0 {name=l954 sig_type=std_logic lab=f2}
C {lab_pin.sym} 280 910 0 0 {name=l955 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 880 0 0 {name=l956 sig_type=std_logic lab=nfix}
C {lab_pin.sym} 280 880 0 0 {name=l957 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MNF W=4 L=8 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 850 0 0 {name=l958 sig_type=std_logic lab=nfix}
C {lab_pin.sym} 540 910 0 0 {name=l959 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 880 0 0 {name=l960 sig_type=std_logic lab=nfix}
C {lab_pin.sym} 540 880 0 0 {name=l961 sig_type=std_logic lab=vss}
T {diode of the fixed line, one sink unit} 560 810 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 880 0 0 {name=MPF W=32 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 800 850 0 0 {name=l962 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 910 0 0 {name=l963 sig_type=std_logic lab=nfix}
C {lab_pin.sym} 760 880 0 0 {name=l964 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 880 0 0 {name=l965 sig_type=std_logic lab=vdd}
