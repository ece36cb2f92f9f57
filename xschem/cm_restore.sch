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
T {a and b take only gates and one terminal of each restoring device, which is off at rest with its other terminal past the rail} -200 -550 0 0 0.2 0.2 {}
T {dead band n Ut ln 3 either side of vcm, against n Ut ln 6 for the reset window of cm_detect} -200 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNT W=4 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {tail on vpr, some 40 pA} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MN1 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=sx}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=tn}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sense pair, gates on a and b} 300 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN2 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=sx}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=tn}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN3 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=ry}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=tn}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {reference pair on vcm} 820 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN4 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 sig_type=std_logic lab=ry}
C {lab_pin.sym} 1060 30 0 0 {name=l18 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1060 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP1 W=1 L=4 mult=3 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l22 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1280 0 0 0 {name=l23 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1320 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {three units, so sy rises only once the sense side carries three times the reference side} 1340 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MP2 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 30 0 0 {name=l26 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1540 0 0 0 {name=l27 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1580 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MPI1 W=0.42 L=1 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 30 0 0 {name=l30 sig_type=std_logic lab=skn}
C {lab_pin.sym} 1800 0 0 0 {name=l31 sig_type=std_logic lab=pq}
C {lab_pin.sym} 1840 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pull-down of skn against the current source MPI1; a fully-on pull-up at zero current would give negative noise in BSIM4, and 0.42 um at 20 um NaN noise} 1860 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=MNI1 W=0.5 L=20 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 sig_type=std_logic lab=skn}
C {lab_pin.sym} 2100 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 0 0 0 {name=l35 sig_type=std_logic lab=sy}
C {lab_pin.sym} 2100 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MOA W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 sig_type=std_logic lab=skn}
C {lab_pin.sym} 2360 30 0 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 2320 0 0 0 {name=l39 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2360 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {restoring sinks, mirrors of MND, narrow to keep their junctions on a and b small; with skn at vdd they are off, and drawn with skn as drain so that they sit in forward mode at rest} 2380 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MOB W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2620 -30 0 0 {name=l41 sig_type=std_logic lab=skn}
C {lab_pin.sym} 2620 30 0 0 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 2580 0 0 0 {name=l43 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2620 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNQ W=4 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 370 0 0 {name=l45 sig_type=std_logic lab=pq}
C {lab_pin.sym} 20 430 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sets the pfet bias line pq} 40 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=MPQ W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 370 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 430 0 0 {name=l50 sig_type=std_logic lab=pq}
C {lab_pin.sym} 240 400 0 0 {name=l51 sig_type=std_logic lab=pq}
C {lab_pin.sym} 280 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPT W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 370 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 430 0 0 {name=l54 sig_type=std_logic lab=tp}
C {lab_pin.sym} 500 400 0 0 {name=l55 sig_type=std_logic lab=pq}
C {lab_pin.sym} 540 400 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {tail} 560 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=MP3 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 370 0 0 {name=l57 sig_type=std_logic lab=tp}
C {lab_pin.sym} 800 430 0 0 {name=l58 sig_type=std_logic lab=ux}
C {lab_pin.sym} 760 400 0 0 {name=l59 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {sense pair, gates on a and b} 820 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 400 0 0 {name=MP4 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 370 0 0 {name=l61 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1060 430 0 0 {name=l62 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1020 400 0 0 {name=l63 sig_type=std_logic lab=b}
C {lab_pin.sym} 1060 400 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MP5 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 370 0 0 {name=l65 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1320 430 0 0 {name=l66 sig_type=std_logic lab=wy}
C {lab_pin.sym} 1280 400 0 0 {name=l67 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1320 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {reference pair on vcm} 1340 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 400 0 0 {name=MP6 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1580 370 0 0 {name=l69 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1580 430 0 0 {name=l70 sig_type=std_logic lab=wy}
C {lab_pin.sym} 1540 400 0 0 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1580 400 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 400 0 0 {name=MN5 W=1 L=4 mult=3 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1840 370 0 0 {name=l73 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1840 430 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 400 0 0 {name=l75 sig_type=std_logic lab=ux}
C {lab_pin.sym} 1840 400 0 0 {name=l76 sig_type=std_logic lab=vss}
T {three units, as MP1} 1860 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 400 0 0 {name=MN6 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2100 370 0 0 {name=l77 sig_type=std_logic lab=uy}
C {lab_pin.sym} 2100 430 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 400 0 0 {name=l79 sig_type=std_logic lab=ux}
C {lab_pin.sym} 2100 400 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 400 0 0 {name=MPI2 W=0.5 L=20 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2360 370 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 430 0 0 {name=l82 sig_type=std_logic lab=skp}
C {lab_pin.sym} 2320 400 0 0 {name=l83 sig_type=std_logic lab=uy}
C {lab_pin.sym} 2360 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {pull-up of skp against the current source MNI2, long as MNI1} 2380 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MNI2 W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2620 370 0 0 {name=l85 sig_type=std_logic lab=skp}
C {lab_pin.sym} 2620 430 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 400 0 0 {name=l87 sig_type=std_logic lab=nq}
C {lab_pin.sym} 2620 400 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2860 400 0 0 {name=MQA W=0.42 L=1.7 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2880 370 0 0 {name=l89 sig_type=std_logic lab=a}
C {lab_pin.sym} 2880 430 0 0 {name=l90 sig_type=std_logic lab=skp}
C {lab_pin.sym} 2840 400 0 0 {name=l91 sig_type=std_logic lab=pq}
C {lab_pin.sym} 2880 400 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {restoring sources, mirrors of MPQ at its width-to-length ratio, narrow as MOA; with skp at vss they are off, drain on skp as MOA} 2900 330 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 400 0 0 {name=MQB W=0.42 L=1.7 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 3140 370 0 0 {name=l93 sig_type=std_logic lab=b}
C {lab_pin.sym} 3140 430 0 0 {name=l94 sig_type=std_logic lab=skp}
C {lab_pin.sym} 3100 400 0 0 {name=l95 sig_type=std_logic lab=pq}
C {lab_pin.sym} 3140 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPN W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 770 0 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 0 {name=l502 sig_type=std_logic lab=nq}
C {lab_pin.sym} -20 800 0 0 {name=l503 sig_type=std_logic lab=pq}
C {lab_pin.sym} 20 800 0 0 {name=l504 sig_type=std_logic lab=vdd}
T {copy of the pq current for the sink line} 40 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MND W=0.42 L=1 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 280 770 0 0 {name=l505 sig_type=std_logic lab=nq}
C {lab_pin.sym} 280 830 0 0 {name=l506 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 800 0 0 {name=l507 sig_type=std_logic lab=nq}
C {lab_pin.sym} 280 800 0 0 {name=l508 sig_type=std_logic lab=vss}
T {diode of the sink line nq} 300 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MP7 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 770 0 0 {name=l701 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 830 0 0 {name=l702 sig_type=std_logic lab=ry}
C {lab_pin.sym} 500 800 0 0 {name=l703 sig_type=std_logic lab=ry}
C {lab_pin.sym} 540 800 0 0 {name=l704 sig_type=std_logic lab=vdd}
T {reference-side current, turned twice so that it pulls sy down to vss and sy swings from rail to rail} 560 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 800 0 0 {name=MP8 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 770 0 0 {name=l705 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 830 0 0 {name=l706 sig_type=std_logic lab=rn}
C {lab_pin.sym} 760 800 0 0 {name=l707 sig_type=std_logic lab=ry}
C {lab_pin.sym} 800 800 0 0 {name=l708 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 800 0 0 {name=MN7 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 770 0 0 {name=l709 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1060 830 0 0 {name=l710 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 0 {name=l711 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1060 800 0 0 {name=l712 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MN8 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 770 0 0 {name=l713 sig_type=std_logic lab=sy}
C {lab_pin.sym} 1320 830 0 0 {name=l714 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l715 sig_type=std_logic lab=rn}
C {lab_pin.sym} 1320 800 0 0 {name=l716 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 800 0 0 {name=MN9 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1580 770 0 0 {name=l717 sig_type=std_logic lab=wy}
C {lab_pin.sym} 1580 830 0 0 {name=l718 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 800 0 0 {name=l719 sig_type=std_logic lab=wy}
C {lab_pin.sym} 1580 800 0 0 {name=l720 sig_type=std_logic lab=vss}
T {the same for uy, which then rests at vdd} 1600 730 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=MN10 W=1 L=4 mult=1 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1840 770 0 0 {name=l721 sig_type=std_logic lab=wn}
C {lab_pin.sym} 1840 830 0 0 {name=l722 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 800 0 0 {name=l723 sig_type=std_logic lab=wy}
C {lab_pin.sym} 1840 800 0 0 {name=l724 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 800 0 0 {name=MP9 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2100 770 0 0 {name=l725 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 830 0 0 {name=l726 sig_type=std_logic lab=wn}
C {lab_pin.sym} 2060 800 0 0 {name=l727 sig_type=std_logic lab=wn}
C {lab_pin.sym} 2100 800 0 0 {name=l728 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 800 0 0 {name=MP10 W=1 L=4 mult=1 model=pfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 2360 770 0 0 {name=l729 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 830 0 0 {name=l730 sig_type=std_logic lab=uy}
C {lab_pin.sym} 2320 800 0 0 {name=l731 sig_type=std_logic lab=wn}
C {lab_pin.sym} 2360 800 0 0 {name=l732 sig_type=std_logic lab=vdd}
