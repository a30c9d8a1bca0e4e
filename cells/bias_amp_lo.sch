v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vrefl}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=lo1}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=lo2}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=lo3}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=lo4}
C {devices/iopin.sym} -400 -440 0 0 {name=p9 lab=t1}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=t2}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=t3}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=t4}
C {devices/ipin.sym} -400 -360 0 0 {name=p13 lab=s1}
C {devices/ipin.sym} -400 -340 0 0 {name=p14 lab=s2}
C {devices/ipin.sym} -400 -320 0 0 {name=p15 lab=s3}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=s4}
C {devices/ipin.sym} -400 -280 0 0 {name=p17 lab=run}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {sinks 10 uA from bias_gen} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MB3 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=vcp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=ib}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MB4 W=4 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 lab=vcp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vcp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {lvt as M9, M10: wide-swing bias that leaves MB3 headroom at 1.56 V} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MB5 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 lab=vcn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MB6 W=1 L=1.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
T {fold nodes 0.18 to 0.37 V, between the margins of M3, M1 and M5} 1840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MT W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vdd}
T {tail 20 uA} 2140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M1 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l33 lab=f1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=sn}
C {devices/lab_pin.sym} 20 230 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=tail}
T {lvt, body at source for the 0.3 V common mode} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=M2 W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l37 lab=f2}
C {devices/lab_pin.sym} 280 260 0 0 {name=l38 lab=vrefl}
C {devices/lab_pin.sym} 320 230 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 320 260 0 0 {name=l40 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M3 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l41 lab=f1}
C {devices/lab_pin.sym} 580 260 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 620 290 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 260 0 0 {name=l44 lab=vss}
T {20 uA fold sources} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M4 W=16 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l45 lab=f2}
C {devices/lab_pin.sym} 880 260 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 920 290 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M5 W=32 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l50 lab=vcn}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l51 lab=f1}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l52 lab=vss}
T {L=2 cascodes for DC error under 0.5 mV} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M6 W=32 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l53 lab=a1}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l54 lab=vcn}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l55 lab=f2}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M7 W=64 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l57 lab=y7}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l58 lab=x}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l60 lab=vdd}
T {W/L 64 keeps x high enough for M5 at 105 C} 1840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M8 W=64 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l61 lab=y8}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l62 lab=x}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M9 W=64 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l65 lab=x}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=vcp}
C {devices/lab_pin.sym} 20 490 0 0 {name=l67 lab=y7}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vdd}
T {lvt cascodes, so MB4 can be lvt and vcp clears MB3 at 1.56 V} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=M10 W=64 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 550 0 0 {name=l69 lab=a1}
C {devices/lab_pin.sym} 280 520 0 0 {name=l70 lab=vcp}
C {devices/lab_pin.sym} 320 490 0 0 {name=l71 lab=y8}
C {devices/lab_pin.sym} 320 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 0 {name=l73 lab=a1}
C {devices/lab_pin.sym} 600 550 0 0 {name=l74 lab=sn}
T {0.3 pF Miller to the sense line, sized at tt with the high-side loop on the plate} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=CS model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=l75 lab=a1}
C {devices/lab_pin.sym} 900 550 0 0 {name=l76 lab=vss}
T {2.9 pF shunt} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MO1 W=140 L=0.15 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l77 lab=t1}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l78 lab=g1}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l80 lab=vss}
T {4.4 mA at 0.3 V, gate 0.94 V at slow_cold} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MO2 W=140 L=0.15 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l81 lab=t2}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l82 lab=g2}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MO3 W=140 L=0.15 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l85 lab=t3}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l86 lab=g3}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MO4 W=140 L=0.15 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l89 lab=t4}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l90 lab=g4}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 780 0 0 {name=MGN1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 0 {name=l101 lab=a1}
C {devices/lab_pin.sym} 580 780 0 0 {name=l102 lab=en1}
C {devices/lab_pin.sym} 620 810 0 0 {name=l103 lab=g1}
C {devices/lab_pin.sym} 620 780 0 0 {name=l104 lab=vss}
T {lvt pair, a1 near 0.95 V at slow_cold} 640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=MGP1 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 810 0 0 {name=l105 lab=a1}
C {devices/lab_pin.sym} 880 780 0 0 {name=l106 lab=enb1}
C {devices/lab_pin.sym} 920 750 0 0 {name=l107 lab=g1}
C {devices/lab_pin.sym} 920 780 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MU1 W=4 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l109 lab=g1}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l110 lab=enb1}
C {devices/lab_pin.sym} 1220 810 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l112 lab=vss}
T {gap pull-down, L=0.18 for the off leak at fast_hot} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l113 lab=sn}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l114 lab=lo1}
C {devices/lab_pin.sym} 1520 810 0 0 {name=l115 lab=s1}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l116 lab=vss}
T {Kelvin sense at 0.3 V} 1540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MGN2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l125 lab=a1}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l126 lab=en2}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l127 lab=g2}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1040 0 0 {name=MGP2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l129 lab=a1}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l130 lab=enb2}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l131 lab=g2}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MU2 W=4 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l133 lab=g2}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l134 lab=enb2}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MS2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l137 lab=sn}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l138 lab=lo2}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l139 lab=s2}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1040 0 0 {name=MGN3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l149 lab=a1}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l150 lab=en3}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l151 lab=g3}
C {devices/lab_pin.sym} 1820 1040 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1040 0 0 {name=MGP3 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l153 lab=a1}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l154 lab=enb3}
C {devices/lab_pin.sym} 2120 1010 0 0 {name=l155 lab=g3}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MU3 W=4 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l157 lab=g3}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l158 lab=enb3}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MS3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 0 {name=l161 lab=sn}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l162 lab=lo3}
C {devices/lab_pin.sym} 320 1330 0 0 {name=l163 lab=s3}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1300 0 0 {name=MGN4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l173 lab=a1}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l174 lab=en4}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l175 lab=g4}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1300 0 0 {name=MGP4 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=l177 lab=a1}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l178 lab=enb4}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=l179 lab=g4}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MU4 W=4 L=0.18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l181 lab=g4}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l182 lab=enb4}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MS4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 0 {name=l185 lab=sn}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l186 lab=lo4}
C {devices/lab_pin.sym} 2120 1330 0 0 {name=l187 lab=s4}
C {devices/lab_pin.sym} 2120 1300 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MNP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1590 0 0 {name=l189 lab=n1}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l190 lab=lo1}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l192 lab=vdd}
T {hold = NOR of the selects} 40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MNN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l193 lab=hold}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l194 lab=lo1}
C {devices/lab_pin.sym} 320 1590 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 320 1560 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MNP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l197 lab=n2}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l198 lab=lo2}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l199 lab=n1}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=MNN2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l201 lab=hold}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l202 lab=lo2}
C {devices/lab_pin.sym} 920 1590 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 920 1560 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=MNP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 0 {name=l205 lab=n3}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l206 lab=lo3}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l207 lab=n2}
C {devices/lab_pin.sym} 1220 1560 0 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=MNN3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l209 lab=hold}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l210 lab=lo3}
C {devices/lab_pin.sym} 1520 1590 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1520 1560 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MNP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l213 lab=hold}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l214 lab=lo4}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l215 lab=n3}
C {devices/lab_pin.sym} 1820 1560 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=MNN4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l217 lab=hold}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l218 lab=lo4}
C {devices/lab_pin.sym} 2120 1590 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2120 1560 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MHP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l221 lab=holdb}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l222 lab=hold}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MHN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l225 lab=holdb}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l226 lab=hold}
C {devices/lab_pin.sym} 320 1850 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MH W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 0 {name=l229 lab=sn}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l230 lab=hold}
C {devices/lab_pin.sym} 620 1850 0 0 {name=l231 lab=vrefl}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l232 lab=vss}
T {holds sn at vrefl in the deadband} 640 1860 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1820 0 0 {name=C1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l233 lab=sn}
C {devices/lab_pin.sym} 900 1850 0 0 {name=l234 lab=vss}
C {devices/capa.sym} 1200 1820 0 0 {name=C2 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=l235 lab=a1}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=l236 lab=vss}
C {devices/capa.sym} 1500 1820 0 0 {name=C3 value=50f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l237 lab=t1}
C {devices/lab_pin.sym} 1500 1850 0 0 {name=l238 lab=vss}
C {devices/capa.sym} 1800 1820 0 0 {name=C7 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1790 0 0 {name=l239 lab=s1}
C {devices/lab_pin.sym} 1800 1850 0 0 {name=l240 lab=vss}
C {devices/capa.sym} 2100 1820 0 0 {name=C11 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2100 1790 0 0 {name=l241 lab=g1}
C {devices/lab_pin.sym} 2100 1850 0 0 {name=l242 lab=vss}
C {devices/capa.sym} 0 2080 0 0 {name=C4 value=50f lvs_ignore=open}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l243 lab=t2}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l244 lab=vss}
C {devices/capa.sym} 300 2080 0 0 {name=C8 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 300 2050 0 0 {name=l245 lab=s2}
C {devices/lab_pin.sym} 300 2110 0 0 {name=l246 lab=vss}
C {devices/capa.sym} 600 2080 0 0 {name=C12 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 600 2050 0 0 {name=l247 lab=g2}
C {devices/lab_pin.sym} 600 2110 0 0 {name=l248 lab=vss}
C {devices/capa.sym} 900 2080 0 0 {name=C5 value=50f lvs_ignore=open}
C {devices/lab_pin.sym} 900 2050 0 0 {name=l249 lab=t3}
C {devices/lab_pin.sym} 900 2110 0 0 {name=l250 lab=vss}
C {devices/capa.sym} 1200 2080 0 0 {name=C9 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 2050 0 0 {name=l251 lab=s3}
C {devices/lab_pin.sym} 1200 2110 0 0 {name=l252 lab=vss}
C {devices/capa.sym} 1500 2080 0 0 {name=C13 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 2050 0 0 {name=l253 lab=g3}
C {devices/lab_pin.sym} 1500 2110 0 0 {name=l254 lab=vss}
C {devices/capa.sym} 1800 2080 0 0 {name=C6 value=50f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 2050 0 0 {name=l255 lab=t4}
C {devices/lab_pin.sym} 1800 2110 0 0 {name=l256 lab=vss}
C {devices/capa.sym} 2100 2080 0 0 {name=C10 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 2100 2050 0 0 {name=l257 lab=s4}
C {devices/lab_pin.sym} 2100 2110 0 0 {name=l258 lab=vss}
C {devices/capa.sym} 0 2340 0 0 {name=C14 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 0 2310 0 0 {name=l259 lab=g4}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MDP1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l262 lab=lo1}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l263 lab=sb1}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l264 lab=vdd}
T {slow rise: a falling select reaches en 11 to 39 ns after run, inside the gap} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MDN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l265 lab=sb1}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l266 lab=lo1}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2600 0 0 {name=MDC1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2570 0 0 {name=l269 lab=vss}
C {devices/lab_pin.sym} 580 2600 0 0 {name=l270 lab=sb1}
C {devices/lab_pin.sym} 620 2630 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 620 2600 0 0 {name=l272 lab=vss}
T {gate capacitance of the delay} 640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2600 0 0 {name=MEP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l274 lab=sb1}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l275 lab=x1}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l276 lab=vdd}
T {en = run AND delayed lo} 940 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=MEQ1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l277 lab=x1}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l278 lab=runb}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l279 lab=en1}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MEN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l281 lab=en1}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l282 lab=sb1}
C {devices/lab_pin.sym} 20 2890 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 20 2860 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2860 0 0 {name=MEM1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2830 0 0 {name=l285 lab=en1}
C {devices/lab_pin.sym} 280 2860 0 0 {name=l286 lab=runb}
C {devices/lab_pin.sym} 320 2890 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 320 2860 0 0 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2860 0 0 {name=MFP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2830 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 580 2860 0 0 {name=l290 lab=en1}
C {devices/lab_pin.sym} 620 2890 0 0 {name=l291 lab=enb1}
C {devices/lab_pin.sym} 620 2860 0 0 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2860 0 0 {name=MFN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2830 0 0 {name=l293 lab=enb1}
C {devices/lab_pin.sym} 880 2860 0 0 {name=l294 lab=en1}
C {devices/lab_pin.sym} 920 2890 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 920 2860 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2600 0 0 {name=MDP2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2570 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1480 2600 0 0 {name=l298 lab=lo2}
C {devices/lab_pin.sym} 1520 2630 0 0 {name=l299 lab=sb2}
C {devices/lab_pin.sym} 1520 2600 0 0 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2600 0 0 {name=MDN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 0 {name=l301 lab=sb2}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l302 lab=lo2}
C {devices/lab_pin.sym} 1820 2630 0 0 {name=l303 lab=vss}
C {devices/lab_pin.sym} 1820 2600 0 0 {name=l304 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2600 0 0 {name=MDC2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2570 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 2080 2600 0 0 {name=l306 lab=sb2}
C {devices/lab_pin.sym} 2120 2630 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 2120 2600 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2600 0 0 {name=MEP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2570 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2380 2600 0 0 {name=l310 lab=sb2}
C {devices/lab_pin.sym} 2420 2630 0 0 {name=l311 lab=x2}
C {devices/lab_pin.sym} 2420 2600 0 0 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 2600 0 0 {name=MEQ2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 2570 0 0 {name=l313 lab=x2}
C {devices/lab_pin.sym} 2680 2600 0 0 {name=l314 lab=runb}
C {devices/lab_pin.sym} 2720 2630 0 0 {name=l315 lab=en2}
C {devices/lab_pin.sym} 2720 2600 0 0 {name=l316 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2860 0 0 {name=MEN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2830 0 0 {name=l317 lab=en2}
C {devices/lab_pin.sym} 1480 2860 0 0 {name=l318 lab=sb2}
C {devices/lab_pin.sym} 1520 2890 0 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 1520 2860 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2860 0 0 {name=MEM2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 0 {name=l321 lab=en2}
C {devices/lab_pin.sym} 1780 2860 0 0 {name=l322 lab=runb}
C {devices/lab_pin.sym} 1820 2890 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 1820 2860 0 0 {name=l324 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2860 0 0 {name=MFP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2830 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 2080 2860 0 0 {name=l326 lab=en2}
C {devices/lab_pin.sym} 2120 2890 0 0 {name=l327 lab=enb2}
C {devices/lab_pin.sym} 2120 2860 0 0 {name=l328 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2860 0 0 {name=MFN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2830 0 0 {name=l329 lab=enb2}
C {devices/lab_pin.sym} 2380 2860 0 0 {name=l330 lab=en2}
C {devices/lab_pin.sym} 2420 2890 0 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 2420 2860 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 2600 0 0 {name=MDP3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2570 0 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 2980 2600 0 0 {name=l334 lab=lo3}
C {devices/lab_pin.sym} 3020 2630 0 0 {name=l335 lab=sb3}
C {devices/lab_pin.sym} 3020 2600 0 0 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2600 0 0 {name=MDN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2570 0 0 {name=l337 lab=sb3}
C {devices/lab_pin.sym} 3280 2600 0 0 {name=l338 lab=lo3}
C {devices/lab_pin.sym} 3320 2630 0 0 {name=l339 lab=vss}
C {devices/lab_pin.sym} 3320 2600 0 0 {name=l340 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2600 0 0 {name=MDC3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2570 0 0 {name=l341 lab=vss}
C {devices/lab_pin.sym} 3580 2600 0 0 {name=l342 lab=sb3}
C {devices/lab_pin.sym} 3620 2630 0 0 {name=l343 lab=vss}
C {devices/lab_pin.sym} 3620 2600 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 2600 0 0 {name=MEP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2570 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 3880 2600 0 0 {name=l346 lab=sb3}
C {devices/lab_pin.sym} 3920 2630 0 0 {name=l347 lab=x3}
C {devices/lab_pin.sym} 3920 2600 0 0 {name=l348 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4200 2600 0 0 {name=MEQ3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 2570 0 0 {name=l349 lab=x3}
C {devices/lab_pin.sym} 4180 2600 0 0 {name=l350 lab=runb}
C {devices/lab_pin.sym} 4220 2630 0 0 {name=l351 lab=en3}
C {devices/lab_pin.sym} 4220 2600 0 0 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2860 0 0 {name=MEN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2830 0 0 {name=l353 lab=en3}
C {devices/lab_pin.sym} 2980 2860 0 0 {name=l354 lab=sb3}
C {devices/lab_pin.sym} 3020 2890 0 0 {name=l355 lab=vss}
C {devices/lab_pin.sym} 3020 2860 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2860 0 0 {name=MEM3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2830 0 0 {name=l357 lab=en3}
C {devices/lab_pin.sym} 3280 2860 0 0 {name=l358 lab=runb}
C {devices/lab_pin.sym} 3320 2890 0 0 {name=l359 lab=vss}
C {devices/lab_pin.sym} 3320 2860 0 0 {name=l360 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 2860 0 0 {name=MFP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2830 0 0 {name=l361 lab=vdd}
C {devices/lab_pin.sym} 3580 2860 0 0 {name=l362 lab=en3}
C {devices/lab_pin.sym} 3620 2890 0 0 {name=l363 lab=enb3}
C {devices/lab_pin.sym} 3620 2860 0 0 {name=l364 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 2860 0 0 {name=MFN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 2830 0 0 {name=l365 lab=enb3}
C {devices/lab_pin.sym} 3880 2860 0 0 {name=l366 lab=en3}
C {devices/lab_pin.sym} 3920 2890 0 0 {name=l367 lab=vss}
C {devices/lab_pin.sym} 3920 2860 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 2600 0 0 {name=MDP4 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 2570 0 0 {name=l369 lab=vdd}
C {devices/lab_pin.sym} 4480 2600 0 0 {name=l370 lab=lo4}
C {devices/lab_pin.sym} 4520 2630 0 0 {name=l371 lab=sb4}
C {devices/lab_pin.sym} 4520 2600 0 0 {name=l372 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2600 0 0 {name=MDN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 2570 0 0 {name=l373 lab=sb4}
C {devices/lab_pin.sym} 4780 2600 0 0 {name=l374 lab=lo4}
C {devices/lab_pin.sym} 4820 2630 0 0 {name=l375 lab=vss}
C {devices/lab_pin.sym} 4820 2600 0 0 {name=l376 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5100 2600 0 0 {name=MDC4 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 2570 0 0 {name=l377 lab=vss}
C {devices/lab_pin.sym} 5080 2600 0 0 {name=l378 lab=sb4}
C {devices/lab_pin.sym} 5120 2630 0 0 {name=l379 lab=vss}
C {devices/lab_pin.sym} 5120 2600 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 2600 0 0 {name=MEP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 2570 0 0 {name=l381 lab=vdd}
C {devices/lab_pin.sym} 5380 2600 0 0 {name=l382 lab=sb4}
C {devices/lab_pin.sym} 5420 2630 0 0 {name=l383 lab=x4}
C {devices/lab_pin.sym} 5420 2600 0 0 {name=l384 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5700 2600 0 0 {name=MEQ4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5720 2570 0 0 {name=l385 lab=x4}
C {devices/lab_pin.sym} 5680 2600 0 0 {name=l386 lab=runb}
C {devices/lab_pin.sym} 5720 2630 0 0 {name=l387 lab=en4}
C {devices/lab_pin.sym} 5720 2600 0 0 {name=l388 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4500 2860 0 0 {name=MEN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 2830 0 0 {name=l389 lab=en4}
C {devices/lab_pin.sym} 4480 2860 0 0 {name=l390 lab=sb4}
C {devices/lab_pin.sym} 4520 2890 0 0 {name=l391 lab=vss}
C {devices/lab_pin.sym} 4520 2860 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2860 0 0 {name=MEM4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 2830 0 0 {name=l393 lab=en4}
C {devices/lab_pin.sym} 4780 2860 0 0 {name=l394 lab=runb}
C {devices/lab_pin.sym} 4820 2890 0 0 {name=l395 lab=vss}
C {devices/lab_pin.sym} 4820 2860 0 0 {name=l396 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5100 2860 0 0 {name=MFP4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5120 2830 0 0 {name=l397 lab=vdd}
C {devices/lab_pin.sym} 5080 2860 0 0 {name=l398 lab=en4}
C {devices/lab_pin.sym} 5120 2890 0 0 {name=l399 lab=enb4}
C {devices/lab_pin.sym} 5120 2860 0 0 {name=l400 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5400 2860 0 0 {name=MFN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 2830 0 0 {name=l401 lab=enb4}
C {devices/lab_pin.sym} 5380 2860 0 0 {name=l402 lab=en4}
C {devices/lab_pin.sym} 5420 2890 0 0 {name=l403 lab=vss}
C {devices/lab_pin.sym} 5420 2860 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=MQP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l405 lab=vdd}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l406 lab=run}
C {devices/lab_pin.sym} 20 3150 0 0 {name=l407 lab=runb}
C {devices/lab_pin.sym} 20 3120 0 0 {name=l408 lab=vdd}
T {run inverter} 40 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 3120 0 0 {name=MQN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 3090 0 0 {name=l409 lab=runb}
C {devices/lab_pin.sym} 280 3120 0 0 {name=l410 lab=run}
C {devices/lab_pin.sym} 320 3150 0 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 320 3120 0 0 {name=l412 lab=vss}
C {devices/capa.sym} 900 3120 0 0 {name=C15 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 900 3090 0 0 {name=l413 lab=run}
C {devices/lab_pin.sym} 900 3150 0 0 {name=l414 lab=vss}
C {devices/capa.sym} 1200 3120 0 0 {name=C16 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 3090 0 0 {name=l415 lab=runb}
C {devices/lab_pin.sym} 1200 3150 0 0 {name=l416 lab=vss}
C {devices/capa.sym} 1500 3120 0 0 {name=C17 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 3090 0 0 {name=l417 lab=enb1}
C {devices/lab_pin.sym} 1500 3150 0 0 {name=l418 lab=vss}
C {devices/capa.sym} 1800 3120 0 0 {name=C18 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 3090 0 0 {name=l419 lab=enb2}
C {devices/lab_pin.sym} 1800 3150 0 0 {name=l420 lab=vss}
C {devices/capa.sym} 2100 3120 0 0 {name=C19 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2100 3090 0 0 {name=l421 lab=enb3}
C {devices/lab_pin.sym} 2100 3150 0 0 {name=l422 lab=vss}
C {devices/capa.sym} 2400 3120 0 0 {name=C20 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 2400 3090 0 0 {name=l423 lab=enb4}
C {devices/lab_pin.sym} 2400 3150 0 0 {name=l424 lab=vss}
