v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=wide}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=aop}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=aon}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=fbp}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=fbn}
T {Unit 12.5k: res_high_po_1p41, L = 53.07, 12500 ohm at tt and 27 C with its end resistance} -400 -200 0 0 0.3 0.3 {}
T {25k = units 1-2, 100k = units 3-10 of each side. Common-centroid row, one dummy unit at each end:} -400 -170 0 0 0.3 0.3 {}
T {Rp3 Rn3 Rn4 Rp4 Rp5 Rn5 Rn6 Rp6 Rp1 Rn1 Rn2 Rp2 Rp7 Rn7 Rn8 Rp8 Rp9 Rn9 Rn10 Rp10} -400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=Rp1 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l8 lab=aop}
C {devices/lab_pin.sym} 0 130 0 0 {name=l9 lab=p1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=Rp2 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l11 lab=p1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 lab=midp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=Rp3 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l14 lab=midp}
C {devices/lab_pin.sym} 0 330 0 0 {name=l15 lab=p3}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=Rp4 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=p3}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=p4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 500 0 0 {name=Rp5 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l20 lab=p4}
C {devices/lab_pin.sym} 0 530 0 0 {name=l21 lab=p5}
C {devices/lab_pin.sym} -20 500 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 600 0 0 {name=Rp6 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l23 lab=p5}
C {devices/lab_pin.sym} 0 630 0 0 {name=l24 lab=p6}
C {devices/lab_pin.sym} -20 600 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 700 0 0 {name=Rp7 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l26 lab=p6}
C {devices/lab_pin.sym} 0 730 0 0 {name=l27 lab=p7}
C {devices/lab_pin.sym} -20 700 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=Rp8 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l29 lab=p7}
C {devices/lab_pin.sym} 0 830 0 0 {name=l30 lab=p8}
C {devices/lab_pin.sym} -20 800 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 900 0 0 {name=Rp9 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l32 lab=p8}
C {devices/lab_pin.sym} 0 930 0 0 {name=l33 lab=p9}
C {devices/lab_pin.sym} -20 900 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1000 0 0 {name=Rp10 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l35 lab=p9}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l36 lab=fbp}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 600 0 0 {name=Mrange_p W=60 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l38 lab=midp}
C {devices/lab_pin.sym} 230 600 0 0 {name=l39 lab=wide_on}
C {devices/lab_pin.sym} 270 630 0 0 {name=l40 lab=fbp}
C {devices/lab_pin.sym} 270 600 0 0 {name=l41 lab=vss}
T {W=60 for 500 ohm at fs, 1.62 V, -40 C} 230 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 100 0 0 {name=Rn1 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l42 lab=aon}
C {devices/lab_pin.sym} 600 130 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 580 100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 200 0 0 {name=Rn2 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l46 lab=midn}
C {devices/lab_pin.sym} 580 200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=Rn3 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l48 lab=midn}
C {devices/lab_pin.sym} 600 330 0 0 {name=l49 lab=n3}
C {devices/lab_pin.sym} 580 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 400 0 0 {name=Rn4 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l51 lab=n3}
C {devices/lab_pin.sym} 600 430 0 0 {name=l52 lab=n4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 500 0 0 {name=Rn5 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l54 lab=n4}
C {devices/lab_pin.sym} 600 530 0 0 {name=l55 lab=n5}
C {devices/lab_pin.sym} 580 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 600 0 0 {name=Rn6 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l57 lab=n5}
C {devices/lab_pin.sym} 600 630 0 0 {name=l58 lab=n6}
C {devices/lab_pin.sym} 580 600 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 700 0 0 {name=Rn7 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l60 lab=n6}
C {devices/lab_pin.sym} 600 730 0 0 {name=l61 lab=n7}
C {devices/lab_pin.sym} 580 700 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 800 0 0 {name=Rn8 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l63 lab=n7}
C {devices/lab_pin.sym} 600 830 0 0 {name=l64 lab=n8}
C {devices/lab_pin.sym} 580 800 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 900 0 0 {name=Rn9 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l66 lab=n8}
C {devices/lab_pin.sym} 600 930 0 0 {name=l67 lab=n9}
C {devices/lab_pin.sym} 580 900 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 1000 0 0 {name=Rn10 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 970 0 0 {name=l69 lab=n9}
C {devices/lab_pin.sym} 600 1030 0 0 {name=l70 lab=fbn}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 600 0 0 {name=Mrange_n W=60 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 870 570 0 0 {name=l72 lab=midn}
C {devices/lab_pin.sym} 830 600 0 0 {name=l73 lab=wide_on}
C {devices/lab_pin.sym} 870 630 0 0 {name=l74 lab=fbn}
C {devices/lab_pin.sym} 870 600 0 0 {name=l75 lab=vss}
T {W=60 for 500 ohm at fs, 1.62 V, -40 C} 830 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 100 0 0 {name=Rdummy1 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 100 0 0 {name=Rdummy2 L=53.07 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l81 lab=vss}
T {array end dummies} 1280 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=Mwide_bp W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l82 lab=wide_off}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l83 lab=wide}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l85 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 520 0 0 {name=Mwide_bn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l86 lab=wide_off}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l87 lab=wide}
C {devices/lab_pin.sym} 1320 550 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 400 0 0 {name=Mwide_dp W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 430 0 0 {name=l90 lab=wide_on}
C {devices/lab_pin.sym} 1430 400 0 0 {name=l91 lab=wide_off}
C {devices/lab_pin.sym} 1470 370 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1470 400 0 0 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 520 0 0 {name=Mwide_dn W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 490 0 0 {name=l94 lab=wide_on}
C {devices/lab_pin.sym} 1430 520 0 0 {name=l95 lab=wide_off}
C {devices/lab_pin.sym} 1470 550 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1470 520 0 0 {name=l97 lab=vss}
T {buffer for two range switches} 1280 320 0 0 0.2 0.2 {}
C {devices/capa.sym} -400 1300 0 0 {name=Caop m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} -400 1270 0 0 {name=l98 lab=aop}
C {devices/lab_pin.sym} -400 1330 0 0 {name=l99 lab=vss}
C {devices/capa.sym} -280 1300 0 0 {name=Caon m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} -280 1270 0 0 {name=l100 lab=aon}
C {devices/lab_pin.sym} -280 1330 0 0 {name=l101 lab=vss}
C {devices/capa.sym} -160 1300 0 0 {name=Cfbp m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} -160 1270 0 0 {name=l102 lab=fbp}
C {devices/lab_pin.sym} -160 1330 0 0 {name=l103 lab=vss}
C {devices/capa.sym} -40 1300 0 0 {name=Cfbn m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} -40 1270 0 0 {name=l104 lab=fbn}
C {devices/lab_pin.sym} -40 1330 0 0 {name=l105 lab=vss}
C {devices/capa.sym} 80 1300 0 0 {name=Cmidp m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 80 1270 0 0 {name=l106 lab=midp}
C {devices/lab_pin.sym} 80 1330 0 0 {name=l107 lab=vss}
C {devices/capa.sym} 200 1300 0 0 {name=Cmidn m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l108 lab=midn}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l109 lab=vss}
T {estimated wire loads} -400 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=CLP model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l110 lab=midp}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l111 lab=aop}
T {lead zero on the input pole; bottom plate on the output} 1890 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 270 0 0 {name=CLN model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 240 0 1 {name=l112 lab=midn}
C {devices/lab_pin.sym} 1800 300 0 1 {name=l113 lab=aon}
T {lead zero on the input pole; bottom plate on the output} 1890 250 0 0 0.2 0.2 {}
