v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=hi1}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=hi2}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=hi3}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=hi4}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=lo1}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=lo2}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=lo3}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=lo4}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=t1}
C {devices/iopin.sym} -400 -360 0 0 {name=p13 lab=t2}
C {devices/iopin.sym} -400 -340 0 0 {name=p14 lab=t3}
C {devices/iopin.sym} -400 -320 0 0 {name=p15 lab=t4}
C {devices/opin.sym} -400 -300 0 0 {name=p16 lab=run}
T {SELECT DECODE} -60 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MHP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=hi1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nh1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {NOR4, stack at W=4 for the rising edge} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MHP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=nh1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=hi2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=nh2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MHP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nh2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=hi3}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=nh3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MHP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=nh3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=hi4}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=nh}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MHN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=nh}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=hi1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {nh high while every hi select is low} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MHN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=nh}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=hi2}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MHN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=nh}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=hi3}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MHN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=nh}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=hi4}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MLP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=lo1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=nl1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd}
T {NOR4, stack at W=4 for the rising edge} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MLP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l37 lab=nl1}
C {devices/lab_pin.sym} 280 260 0 0 {name=l38 lab=lo2}
C {devices/lab_pin.sym} 320 290 0 0 {name=l39 lab=nl2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MLP3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l41 lab=nl2}
C {devices/lab_pin.sym} 580 260 0 0 {name=l42 lab=lo3}
C {devices/lab_pin.sym} 620 290 0 0 {name=l43 lab=nl3}
C {devices/lab_pin.sym} 620 260 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MLP4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 0 {name=l45 lab=nl3}
C {devices/lab_pin.sym} 880 260 0 0 {name=l46 lab=lo4}
C {devices/lab_pin.sym} 920 290 0 0 {name=l47 lab=nl}
C {devices/lab_pin.sym} 920 260 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MLN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l49 lab=nl}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l50 lab=lo1}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l52 lab=vss}
T {nl high while every lo select is low} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MLN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l53 lab=nl}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l54 lab=lo2}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MLN3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l57 lab=nl}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l58 lab=lo3}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1820 260 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MLN4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l61 lab=nl}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l62 lab=lo4}
C {devices/lab_pin.sym} 2120 290 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 260 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MGP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=nh}
C {devices/lab_pin.sym} 20 550 0 0 {name=l67 lab=go1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l68 lab=vdd}
T {NOR2: go falls with the first select} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MGP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l69 lab=go1}
C {devices/lab_pin.sym} 280 520 0 0 {name=l70 lab=nl}
C {devices/lab_pin.sym} 320 550 0 0 {name=l71 lab=go}
C {devices/lab_pin.sym} 320 520 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MGN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l73 lab=go}
C {devices/lab_pin.sym} 580 520 0 0 {name=l74 lab=nh}
C {devices/lab_pin.sym} 620 550 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MGN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l77 lab=go}
C {devices/lab_pin.sym} 880 520 0 0 {name=l78 lab=nl}
C {devices/lab_pin.sym} 920 550 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 520 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MSP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l82 lab=go}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l83 lab=stop}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l84 lab=vdd}
T {drives 0.3 pF of hold gates} 1240 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MSN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l85 lab=stop}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l86 lab=go}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MRP W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l90 lab=stop}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l91 lab=run}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l92 lab=vdd}
T {run follows stop, so the plate is held as the drivers let go} 1840 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MRN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 0 {name=l93 lab=run}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l94 lab=stop}
C {devices/lab_pin.sym} 2120 550 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 0 {name=l96 lab=vss}
T {GAP HOLD SWITCHES} -60 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MT1 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=t1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=stop}
C {devices/lab_pin.sym} 20 830 0 0 {name=l99 lab=vcm}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {272 ohm at slow_cold, as the gate-side readout switch} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 800 0 0 {name=MT2 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l101 lab=t2}
C {devices/lab_pin.sym} 280 800 0 0 {name=l102 lab=stop}
C {devices/lab_pin.sym} 320 830 0 0 {name=l103 lab=vcm}
C {devices/lab_pin.sym} 320 800 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MT3 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l105 lab=t3}
C {devices/lab_pin.sym} 580 800 0 0 {name=l106 lab=stop}
C {devices/lab_pin.sym} 620 830 0 0 {name=l107 lab=vcm}
C {devices/lab_pin.sym} 620 800 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 800 0 0 {name=MT4 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l109 lab=t4}
C {devices/lab_pin.sym} 880 800 0 0 {name=l110 lab=stop}
C {devices/lab_pin.sym} 920 830 0 0 {name=l111 lab=vcm}
C {devices/lab_pin.sym} 920 800 0 0 {name=l112 lab=vss}
T {estimated wire loads} -60 960 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1060 0 0 {name=Crun value=30f lvs_ignore=open}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l113 lab=run}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 300 1060 0 0 {name=Cstop value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l115 lab=stop}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 600 1060 0 0 {name=Cvcm value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 600 1090 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 900 1060 0 0 {name=C1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 900 1030 0 0 {name=l119 lab=t1}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1200 1060 0 0 {name=C2 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 1030 0 0 {name=l121 lab=t2}
C {devices/lab_pin.sym} 1200 1090 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1500 1060 0 0 {name=C3 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 1030 0 0 {name=l123 lab=t3}
C {devices/lab_pin.sym} 1500 1090 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1800 1060 0 0 {name=C4 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1800 1030 0 0 {name=l125 lab=t4}
C {devices/lab_pin.sym} 1800 1090 0 0 {name=l126 lab=vss}
