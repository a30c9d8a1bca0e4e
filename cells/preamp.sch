v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=aop}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=aon}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=cmo}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=cmc}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=chop}
C {devices/opin.sym} -400 -180 0 0 {name=p12 lab=outp}
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=outn}
T {BIAS} -60 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MB0 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {ib diode, 2 um fingers} 90 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB1 W=10 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 lab=bp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {12.5 uA to fold replica} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 420 0 0 {name=MB2 W=51.8 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=bp}
C {devices/lab_pin.sym} -20 420 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 20 390 0 1 {name=l11 lab=rbp}
C {devices/lab_pin.sym} 20 420 0 1 {name=l12 lab=vdd}
T {diode, fold replica} 90 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 760 0 0 {name=RB2 W=2 L=94.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 730 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 790 0 1 {name=l18 lab=rbp}
C {devices/lab_pin.sym} -20 760 0 0 {name=l19 lab=vss}
T {32 x fold degeneration} 90 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 930 0 0 {name=MB3 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 1 {name=l20 lab=bpc}
C {devices/lab_pin.sym} -20 930 0 0 {name=l21 lab=ib}
C {devices/lab_pin.sym} 20 960 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 20 930 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1100 0 0 {name=MB4 W=2.6 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l24 lab=bpc}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l25 lab=bpc}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l26 lab=rbpc}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l27 lab=vdd}
T {low density, sets the fold Vds} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1270 0 0 {name=RB4 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1240 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 0 1300 0 1 {name=l29 lab=rbpc}
C {devices/lab_pin.sym} -20 1270 0 0 {name=l30 lab=vss}
T {replica of the fold degeneration drop} 90 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MB5 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l31 lab=bp2}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1610 0 0 {name=MB6 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l35 lab=bp2}
C {devices/lab_pin.sym} -20 1610 0 0 {name=l36 lab=bp2}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1780 0 0 {name=MB7 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l39 lab=bns}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l40 lab=bp2}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1950 0 0 {name=MB11 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l43 lab=bt}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l44 lab=bp2}
C {devices/lab_pin.sym} 20 1920 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2120 0 0 {name=MB13 W=160 L=2 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l47 lab=bt}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l48 lab=vcm}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l49 lab=btd}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l50 lab=vss}
T {input device replica} 90 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2290 0 0 {name=MB12 W=16 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l51 lab=btd}
C {devices/lab_pin.sym} -20 2290 0 0 {name=l52 lab=bt}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l54 lab=vss}
T {drain at the tail level} 90 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2460 0 0 {name=MB8 W=18 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l55 lab=bns}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l56 lab=bns}
C {devices/lab_pin.sym} 20 2490 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 20 2460 0 1 {name=l58 lab=vss}
T {sink replica} 90 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2630 0 0 {name=MB9 W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l59 lab=bnc}
C {devices/lab_pin.sym} -20 2630 0 0 {name=l60 lab=bp2}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MB10 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l63 lab=bnc}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l64 lab=bnc}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l66 lab=vss}
T {weak diode, sink Vds tracks its Vdsat} 90 2780 0 0 0.2 0.2 {}
T {INPUT STAGE} 1140 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MT W=672 L=1 nf=28 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l70 lab=tail}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l71 lab=bt}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l73 lab=vss}
T {430 uA, centres the CM share} 1290 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MKT W=120 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l74 lab=tail}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l75 lab=cmc}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l77 lab=vss}
T {CM share of the tail} 1290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 420 0 0 {name=M1 W=4000 L=2 nf=160 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l78 lab=x1}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l79 lab=inp}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l80 lab=tail}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l81 lab=vss}
T {8000 um2, offset against the plate's contact spread} 1290 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 590 0 0 {name=M2 W=4000 L=2 nf=160 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l82 lab=x2}
C {devices/lab_pin.sym} 1180 590 0 0 {name=l83 lab=inn}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l84 lab=tail}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l85 lab=vss}
T {8000 um2, offset against the plate's contact spread} 1290 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 760 0 0 {name=RE1 W=2 L=48.4 model=res_high_po spiceprefix=X mult=12}
C {devices/lab_pin.sym} 1200 730 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1200 790 0 1 {name=l87 lab=rx1}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l88 lab=vss}
T {0.15 V degeneration, twelve strips for matching} 1290 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 930 0 0 {name=RE2 W=2 L=48.4 model=res_high_po spiceprefix=X mult=12}
C {devices/lab_pin.sym} 1200 900 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1200 960 0 1 {name=l90 lab=rx2}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1100 0 0 {name=MF1 W=1440 L=4 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l92 lab=x1}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l93 lab=bp}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l94 lab=rx1}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l95 lab=vdd}
T {300 uA} 1290 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1270 0 0 {name=MF2 W=1440 L=4 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l96 lab=x2}
C {devices/lab_pin.sym} 1180 1270 0 0 {name=l97 lab=bp}
C {devices/lab_pin.sym} 1220 1240 0 1 {name=l98 lab=rx2}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1440 0 0 {name=MC1 W=240 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l100 lab=y1}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l101 lab=bpc}
C {devices/lab_pin.sym} 1220 1410 0 1 {name=l102 lab=x1}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l103 lab=vdd}
T {L 2 for gain} 1290 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1610 0 0 {name=MC2 W=240 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1640 0 1 {name=l104 lab=y2}
C {devices/lab_pin.sym} 1180 1610 0 0 {name=l105 lab=bpc}
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l106 lab=x2}
C {devices/lab_pin.sym} 1220 1610 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1780 0 0 {name=MC3 W=80 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1750 0 1 {name=l108 lab=y1}
C {devices/lab_pin.sym} 1180 1780 0 0 {name=l109 lab=bnc}
C {devices/lab_pin.sym} 1220 1810 0 1 {name=l110 lab=z1}
C {devices/lab_pin.sym} 1220 1780 0 1 {name=l111 lab=vss}
T {L 2 for gain} 1290 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1950 0 0 {name=MC4 W=80 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=l112 lab=y2}
C {devices/lab_pin.sym} 1180 1950 0 0 {name=l113 lab=bnc}
C {devices/lab_pin.sym} 1220 1980 0 1 {name=l114 lab=z2}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2120 0 0 {name=MS1 W=90 L=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2090 0 1 {name=l116 lab=z1}
C {devices/lab_pin.sym} 1180 2120 0 0 {name=l117 lab=bns}
C {devices/lab_pin.sym} 1220 2150 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1220 2120 0 1 {name=l119 lab=vss}
T {900 um2 for flicker at 20 kHz} 1290 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2290 0 0 {name=MS2 W=90 L=10 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2260 0 1 {name=l120 lab=z2}
C {devices/lab_pin.sym} 1180 2290 0 0 {name=l121 lab=bns}
C {devices/lab_pin.sym} 1220 2320 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1220 2290 0 1 {name=l123 lab=vss}
T {OUTPUT STAGE} 2340 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 80 0 0 {name=MO1 W=192 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l124 lab=aon}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l125 lab=y1}
C {devices/lab_pin.sym} 2420 110 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l127 lab=vss}
T {wide, keeps y1 low for the fold cascodes} 2490 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MO2 W=192 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 1 {name=l128 lab=aop}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l129 lab=y2}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2420 250 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 420 0 0 {name=ML1 W=208 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 450 0 1 {name=l132 lab=aon}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l133 lab=bp2}
C {devices/lab_pin.sym} 2420 390 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2420 420 0 1 {name=l135 lab=vdd}
T {130 uA} 2490 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 590 0 0 {name=ML2 W=208 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 620 0 1 {name=l136 lab=aop}
C {devices/lab_pin.sym} 2380 590 0 0 {name=l137 lab=bp2}
C {devices/lab_pin.sym} 2420 560 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2420 590 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2400 760 0 0 {name=RZ1 W=1.1 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 730 0 1 {name=l140 lab=y1}
C {devices/lab_pin.sym} 2400 790 0 1 {name=l141 lab=cz1}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l142 lab=vss}
T {about 1/gm of MO1} 2490 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 930 0 0 {name=RZ2 W=1.1 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 900 0 1 {name=l143 lab=y2}
C {devices/lab_pin.sym} 2400 960 0 1 {name=l144 lab=cz2}
C {devices/lab_pin.sym} 2380 930 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1100 0 0 {name=CC1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1070 0 1 {name=l146 lab=cz1}
C {devices/lab_pin.sym} 2400 1130 0 1 {name=l147 lab=aon}
T {5 mT loop near 240 kHz at slow_cold} 2490 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1270 0 0 {name=CC2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1240 0 1 {name=l148 lab=cz2}
C {devices/lab_pin.sym} 2400 1300 0 1 {name=l149 lab=aop}
T {COMMON-MODE FEEDBACK} 3540 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3600 80 0 0 {name=RS1 W=0.35 L=500.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 50 0 1 {name=l150 lab=aop}
C {devices/lab_pin.sym} 3600 110 0 1 {name=l151 lab=vsense}
C {devices/lab_pin.sym} 3580 80 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 250 0 0 {name=RS2 W=0.35 L=500.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 220 0 1 {name=l153 lab=aon}
C {devices/lab_pin.sym} 3600 280 0 1 {name=l154 lab=vsense}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 420 0 0 {name=CS1 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 390 0 1 {name=l156 lab=aop}
C {devices/lab_pin.sym} 3600 450 0 1 {name=l157 lab=vsense}
T {sense pole above the CM crossover} 3690 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 590 0 0 {name=CS2 W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 560 0 1 {name=l158 lab=aon}
C {devices/lab_pin.sym} 3600 620 0 1 {name=l159 lab=vsense}
C {sky130_fd_pr/nfet_01v8.sym} 3600 760 0 0 {name=MQT1 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l160 lab=cmt1}
C {devices/lab_pin.sym} 3580 760 0 0 {name=l161 lab=ib}
C {devices/lab_pin.sym} 3620 790 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 3620 760 0 1 {name=l163 lab=vss}
T {20 uA} 3690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 930 0 0 {name=MQT2 W=16 L=1 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l164 lab=cmt2}
C {devices/lab_pin.sym} 3580 930 0 0 {name=l165 lab=ib}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1100 0 0 {name=RQ W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1070 0 1 {name=l168 lab=cmt1}
C {devices/lab_pin.sym} 3600 1130 0 1 {name=l169 lab=cmt2}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l170 lab=vss}
T {degeneration sets the CM crossover} 3690 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1270 0 0 {name=MQ1 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1240 0 1 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 3580 1270 0 0 {name=l172 lab=vsense}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l173 lab=cmt1}
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l174 lab=vss}
T {no diode load, op converges} 3690 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1440 0 0 {name=MQ2 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l175 lab=cmp}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l176 lab=vcm}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l177 lab=cmt2}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1610 0 0 {name=MQ4 W=16 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1640 0 1 {name=l179 lab=cmp}
C {devices/lab_pin.sym} 3580 1610 0 0 {name=l180 lab=cmp}
C {devices/lab_pin.sym} 3620 1580 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 3620 1610 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1780 0 0 {name=MQ5 W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1810 0 1 {name=l183 lab=cmo}
C {devices/lab_pin.sym} 3580 1780 0 0 {name=l184 lab=cmp}
C {devices/lab_pin.sym} 3620 1750 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 3620 1780 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 1950 0 0 {name=MQ7 W=320 L=2 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1920 0 1 {name=l187 lab=cmo}
C {devices/lab_pin.sym} 3580 1950 0 0 {name=l188 lab=vcm}
C {devices/lab_pin.sym} 3620 1980 0 1 {name=l189 lab=cmd}
C {devices/lab_pin.sym} 3620 1950 0 1 {name=l190 lab=vss}
T {input device replica} 3690 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2120 0 0 {name=MQ6 W=38.1 L=1 nf=5 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 2090 0 1 {name=l191 lab=cmd}
C {devices/lab_pin.sym} 3580 2120 0 0 {name=l192 lab=cmo}
C {devices/lab_pin.sym} 3620 2150 0 1 {name=l193 lab=vss}
C {devices/lab_pin.sym} 3620 2120 0 1 {name=l194 lab=vss}
T {drain at the tail level} 3690 2100 0 0 0.2 0.2 {}
T {OUTPUT CHOPPER} 4740 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 80 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 50 0 1 {name=l195 lab=chb}
C {devices/lab_pin.sym} 4780 80 0 0 {name=l196 lab=chop}
C {devices/lab_pin.sym} 4820 110 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 4820 80 0 1 {name=l198 lab=vss}
T {chop buffer} 4890 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 250 0 0 {name=MI2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 280 0 1 {name=l199 lab=chb}
C {devices/lab_pin.sym} 4780 250 0 0 {name=l200 lab=chop}
C {devices/lab_pin.sym} 4820 220 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 4820 250 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 420 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 390 0 1 {name=l203 lab=chd}
C {devices/lab_pin.sym} 4780 420 0 0 {name=l204 lab=chb}
C {devices/lab_pin.sym} 4820 450 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 4820 420 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 590 0 0 {name=MI4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 620 0 1 {name=l207 lab=chd}
C {devices/lab_pin.sym} 4780 590 0 0 {name=l208 lab=chb}
C {devices/lab_pin.sym} 4820 560 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 4820 590 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 760 0 0 {name=MSN1 W=30 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 730 0 1 {name=l211 lab=outp}
C {devices/lab_pin.sym} 4780 760 0 0 {name=l212 lab=chb}
C {devices/lab_pin.sym} 4820 790 0 1 {name=l213 lab=aop}
C {devices/lab_pin.sym} 4820 760 0 1 {name=l214 lab=vss}
T {under 1 kohm at slow_cold} 4890 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 930 0 0 {name=MSP1 W=30 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 960 0 1 {name=l215 lab=outp}
C {devices/lab_pin.sym} 4780 930 0 0 {name=l216 lab=chd}
C {devices/lab_pin.sym} 4820 900 0 1 {name=l217 lab=aop}
C {devices/lab_pin.sym} 4820 930 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1100 0 0 {name=MSN2 W=30 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1070 0 1 {name=l219 lab=outn}
C {devices/lab_pin.sym} 4780 1100 0 0 {name=l220 lab=chb}
C {devices/lab_pin.sym} 4820 1130 0 1 {name=l221 lab=aon}
C {devices/lab_pin.sym} 4820 1100 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1270 0 0 {name=MSP2 W=30 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1300 0 1 {name=l223 lab=outn}
C {devices/lab_pin.sym} 4780 1270 0 0 {name=l224 lab=chd}
C {devices/lab_pin.sym} 4820 1240 0 1 {name=l225 lab=aon}
C {devices/lab_pin.sym} 4820 1270 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1440 0 0 {name=MSN3 W=30 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1410 0 1 {name=l227 lab=outn}
C {devices/lab_pin.sym} 4780 1440 0 0 {name=l228 lab=chd}
C {devices/lab_pin.sym} 4820 1470 0 1 {name=l229 lab=aop}
C {devices/lab_pin.sym} 4820 1440 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1610 0 0 {name=MSP3 W=30 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1640 0 1 {name=l231 lab=outn}
C {devices/lab_pin.sym} 4780 1610 0 0 {name=l232 lab=chb}
C {devices/lab_pin.sym} 4820 1580 0 1 {name=l233 lab=aop}
C {devices/lab_pin.sym} 4820 1610 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 1780 0 0 {name=MSN4 W=30 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1750 0 1 {name=l235 lab=outp}
C {devices/lab_pin.sym} 4780 1780 0 0 {name=l236 lab=chd}
C {devices/lab_pin.sym} 4820 1810 0 1 {name=l237 lab=aon}
C {devices/lab_pin.sym} 4820 1780 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 1950 0 0 {name=MSP4 W=30 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 1980 0 1 {name=l239 lab=outp}
C {devices/lab_pin.sym} 4780 1950 0 0 {name=l240 lab=chb}
C {devices/lab_pin.sym} 4820 1920 0 1 {name=l241 lab=aon}
C {devices/lab_pin.sym} 4820 1950 0 1 {name=l242 lab=vdd}
T {WIRE LOADS} 5940 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 6000 80 0 0 {name=CW1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 50 0 1 {name=l243 lab=inp}
C {devices/lab_pin.sym} 6000 110 0 1 {name=l244 lab=vss}
C {devices/capa.sym} 6000 250 0 0 {name=CW2 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 220 0 1 {name=l245 lab=inn}
C {devices/lab_pin.sym} 6000 280 0 1 {name=l246 lab=vss}
C {devices/capa.sym} 6000 420 0 0 {name=CW3 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 390 0 1 {name=l247 lab=aop}
C {devices/lab_pin.sym} 6000 450 0 1 {name=l248 lab=vss}
C {devices/capa.sym} 6000 590 0 0 {name=CW4 value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 560 0 1 {name=l249 lab=aon}
C {devices/lab_pin.sym} 6000 620 0 1 {name=l250 lab=vss}
C {devices/capa.sym} 6000 760 0 0 {name=CW5 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 730 0 1 {name=l251 lab=outp}
C {devices/lab_pin.sym} 6000 790 0 1 {name=l252 lab=vss}
C {devices/capa.sym} 6000 930 0 0 {name=CW6 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 900 0 1 {name=l253 lab=outn}
C {devices/lab_pin.sym} 6000 960 0 1 {name=l254 lab=vss}
C {devices/capa.sym} 6000 1100 0 0 {name=CW7 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 1070 0 1 {name=l255 lab=y1}
C {devices/lab_pin.sym} 6000 1130 0 1 {name=l256 lab=vss}
C {devices/capa.sym} 6000 1270 0 0 {name=CW8 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 6000 1240 0 1 {name=l257 lab=y2}
C {devices/lab_pin.sym} 6000 1300 0 1 {name=l258 lab=vss}
T {SLOW COMMON-MODE PATH} 3540 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2400 0 0 {name=MQ8 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 2370 0 1 {name=l401 lab=qd}
C {devices/lab_pin.sym} 3580 2400 0 0 {name=l402 lab=vsense}
C {devices/lab_pin.sym} 3620 2430 0 1 {name=l403 lab=qt}
C {devices/lab_pin.sym} 3620 2400 0 1 {name=l404 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 2570 0 0 {name=MQ9 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 2540 0 1 {name=l405 lab=cs}
C {devices/lab_pin.sym} 3580 2570 0 0 {name=l406 lab=vcm}
C {devices/lab_pin.sym} 3620 2600 0 1 {name=l407 lab=qt}
C {devices/lab_pin.sym} 3620 2570 0 1 {name=l408 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2740 0 0 {name=MQ10 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 2770 0 1 {name=l409 lab=qd}
C {devices/lab_pin.sym} 3580 2740 0 0 {name=l410 lab=qd}
C {devices/lab_pin.sym} 3620 2710 0 1 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 3620 2740 0 1 {name=l412 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2910 0 0 {name=MQ11 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 2940 0 1 {name=l413 lab=cs}
C {devices/lab_pin.sym} 3580 2910 0 0 {name=l414 lab=qd}
C {devices/lab_pin.sym} 3620 2880 0 1 {name=l415 lab=vdd}
C {devices/lab_pin.sym} 3620 2910 0 1 {name=l416 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3080 0 0 {name=MQT3 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 3050 0 1 {name=l417 lab=qt}
C {devices/lab_pin.sym} 3580 3080 0 0 {name=l418 lab=ib}
C {devices/lab_pin.sym} 3620 3110 0 1 {name=l419 lab=vss}
C {devices/lab_pin.sym} 3620 3080 0 1 {name=l420 lab=vss}
T {tens of nA, slow integrator} 3690 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 3250 0 0 {name=CQS W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 3220 0 1 {name=l421 lab=cs}
C {devices/lab_pin.sym} 3600 3280 0 1 {name=l422 lab=vdd}
T {crosses the fast path a decade under its crossover} 3690 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 3420 0 0 {name=MQS W=16 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 3450 0 1 {name=l423 lab=cmo}
C {devices/lab_pin.sym} 3580 3420 0 0 {name=l424 lab=cs}
C {devices/lab_pin.sym} 3620 3390 0 1 {name=l425 lab=rqs}
C {devices/lab_pin.sym} 3620 3420 0 1 {name=l426 lab=vdd}
T {0 to about 40 uA into cmo at 1.62 V} 3690 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 3590 0 0 {name=RQS W=0.35 L=5.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 3560 0 1 {name=l427 lab=vdd}
C {devices/lab_pin.sym} 3600 3620 0 1 {name=l428 lab=rqs}
C {devices/lab_pin.sym} 3580 3590 0 0 {name=l429 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3760 0 0 {name=MQZ W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 3730 0 1 {name=l430 lab=cmo}
C {devices/lab_pin.sym} 3580 3760 0 0 {name=l431 lab=ib}
C {devices/lab_pin.sym} 3620 3790 0 1 {name=l432 lab=vss}
C {devices/lab_pin.sym} 3620 3760 0 1 {name=l433 lab=vss}
T {half of ib, lets the slow path pull both ways} 3690 3740 0 0 0.2 0.2 {}
