v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -320 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=ib_fe}
C {iopin.sym} -200 -240 0 0 {name=p4 lab=ib_bp}
C {iopin.sym} -200 -200 0 0 {name=p5 lab=ib_sum}
C {opin.sym} -200 -160 0 0 {name=p6 lab=vcm}
C {opin.sym} -200 -120 0 0 {name=p7 lab=vpr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=4 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {beta multiplier, 0.25 uA a branch} 40 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 0 0 0 {name=MP2 W=4 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=p1}
C {lab_pin.sym} 240 0 0 0 {name=l7 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN1 W=8 L=4 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {weak inversion} 560 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN2 W=8 L=4 mult=4 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=nr}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {K = 4} 820 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1040 0 0 0 {name=R1 W=0.35 L=222 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1040 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets 0.25 uA, about n Ut ln K over R} 1080 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MPS1 W=0.42 L=20 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1320 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {start-up pull-up, three diodes, about 12 nA when running} 1340 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MPS2 W=0.42 L=20 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 20 190 0 0 {name=l24 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 220 0 0 {name=l26 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 220 0 0 {name=l27 sig_type=std_logic lab=s1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 220 0 0 {name=MPS3 W=0.42 L=20 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 190 0 0 {name=l28 sig_type=std_logic lab=s2}
C {lab_pin.sym} 280 250 0 0 {name=l29 sig_type=std_logic lab=st}
C {lab_pin.sym} 240 220 0 0 {name=l30 sig_type=std_logic lab=st}
C {lab_pin.sym} 280 220 0 0 {name=l31 sig_type=std_logic lab=s2}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNS1 W=8 L=4 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 540 190 0 0 {name=l32 sig_type=std_logic lab=st}
C {lab_pin.sym} 540 250 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 220 0 0 {name=l34 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 220 0 0 {name=l35 sig_type=std_logic lab=vss}
T {holds st low once the reference runs} 560 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 220 0 0 {name=MNS2 W=1 L=1 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 800 190 0 0 {name=l36 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 220 0 0 {name=l38 sig_type=std_logic lab=st}
C {lab_pin.sym} 800 220 0 0 {name=l39 sig_type=std_logic lab=vss}
T {pulls p1 down from the zero-current state} 820 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNO1 W=8 L=4 mult=6 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1060 190 0 0 {name=l40 sig_type=std_logic lab=ib_fe}
C {lab_pin.sym} 1060 250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 220 0 0 {name=l43 sig_type=std_logic lab=vss}
T {current outputs, sinking, 1.5 uA to the front end and 0.5 uA to each SC op-amp} 1080 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MNO2 W=8 L=4 mult=2 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 1320 190 0 0 {name=l44 sig_type=std_logic lab=ib_bp}
C {lab_pin.sym} 1320 250 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 220 0 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 220 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNO3 W=8 L=4 mult=2 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 20 410 0 0 {name=l48 sig_type=std_logic lab=ib_sum}
C {lab_pin.sym} 20 470 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 440 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 440 0 0 {name=MPV W=4 L=4 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 410 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 470 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 240 440 0 0 {name=l54 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 440 0 0 {name=l55 sig_type=std_logic lab=vdd}
T {common-mode reference} 300 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 520 440 0 0 {name=RV W=0.35 L=550 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 520 410 0 0 {name=l56 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 470 0 0 {name=l57 sig_type=std_logic lab=nv}
C {lab_pin.sym} 500 440 0 0 {name=l58 sig_type=std_logic lab=vss}
T {PTAT drop against the CTAT diode} 560 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 440 0 0 {name=MNV W=8 L=4 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 800 410 0 0 {name=l59 sig_type=std_logic lab=nv}
C {lab_pin.sym} 800 470 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 440 0 0 {name=l61 sig_type=std_logic lab=nv}
C {lab_pin.sym} 800 440 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 440 0 0 {name=CV W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l63 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1040 470 0 0 {name=l64 sig_type=std_logic lab=vss}
T {2 pF decoupling} 1080 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 440 0 0 {name=MNR1 W=0.42 L=15 model=nfet_01v8 spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 1320 410 0 0 {name=l65 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1320 470 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 440 0 0 {name=l68 sig_type=std_logic lab=vss}
T {pseudo-resistor reference, about 4 nA, then 1/50 in the pmos mirror} 1340 370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MPR1 W=0.42 L=20 mult=50 model=pfet_01v8_lvt spiceprefix=X nf=1}
C {lab_pin.sym} 20 630 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l70 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 660 0 0 {name=l71 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 660 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 660 0 0 {name=MPR2 W=0.42 L=20 model=pfet_01v8_lvt spiceprefix=X nf=1 mult=1}
C {lab_pin.sym} 280 630 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 690 0 0 {name=l74 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 240 660 0 0 {name=l75 sig_type=std_logic lab=r1}
C {lab_pin.sym} 280 660 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MNR2 W=0.42 L=15 mult=56 model=nfet_01v8 spiceprefix=X nf=1}
C {lab_pin.sym} 540 630 0 0 {name=l77 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 540 690 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 660 0 0 {name=l79 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 540 660 0 0 {name=l80 sig_type=std_logic lab=vss}
T {each pseudo-resistor sink carries 1/56 of this diode} 560 590 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 660 0 0 {name=CR W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 780 630 0 0 {name=l81 sig_type=std_logic lab=vpr}
C {lab_pin.sym} 780 690 0 0 {name=l82 sig_type=std_logic lab=vss}
T {0.8 pF, holds vpr against coupling} 820 590 0 0 0.18 0.18 {}
