v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=ib}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -330 0 0 {name=p9 lab=fast}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=outn}
T {BIAS} -60 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MB0 W=8 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 80 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {ib diode, 2 um fingers} 90 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MB1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l5 lab=bp}
C {devices/lab_pin.sym} -20 250 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 20 280 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=l8 lab=vss}
T {2.5 uA} 90 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 420 0 0 {name=MB2 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l9 lab=bp}
C {devices/lab_pin.sym} -20 420 0 0 {name=l10 lab=bp}
C {devices/lab_pin.sym} 20 390 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 420 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 590 0 0 {name=MB9 W=1.6 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l268 lab=sense}
C {devices/lab_pin.sym} -20 590 0 0 {name=l269 lab=bp}
C {devices/lab_pin.sym} 20 560 0 1 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 20 590 0 1 {name=l271 lab=vdd}
T {1 uA from ib, MB10 at ib density} 90 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 760 0 0 {name=MB10 W=2.28 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l272 lab=sense}
C {devices/lab_pin.sym} -20 760 0 0 {name=l273 lab=ref}
C {devices/lab_pin.sym} 20 790 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 20 760 0 1 {name=l275 lab=vss}
T {Vgs at ib density is flat over the corners} 90 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 930 0 0 {name=MB11 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 900 0 1 {name=l276 lab=refp}
C {devices/lab_pin.sym} -20 930 0 0 {name=l277 lab=sense}
C {devices/lab_pin.sym} 20 960 0 1 {name=l278 lab=ref}
C {devices/lab_pin.sym} 20 930 0 1 {name=l279 lab=vss}
T {follower, low Vgs for headroom under refp} 90 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RB11 W=0.35 L=255 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l280 lab=ref}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l281 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l282 lab=vss}
T {2.2 uA as Vgs over R, so every IR drop is flat} 90 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1270 0 0 {name=CB W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1240 0 1 {name=l283 lab=sense}
C {devices/lab_pin.sym} 0 1300 0 1 {name=l284 lab=vss}
T {dominant pole of the reference loop} 90 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MB12 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l285 lab=refp}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l286 lab=refp}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l288 lab=vdd}
T {no resistor, headroom for MB11 at 1.62 V} 90 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1610 0 0 {name=MB3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l289 lab=vzero}
C {devices/lab_pin.sym} -20 1610 0 0 {name=l290 lab=refp}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l292 lab=vdd}
T {2.2 uA, as MB12} 90 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1780 0 0 {name=MB4 W=5.71 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l293 lab=vzero}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l294 lab=vzero}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l295 lab=rz}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l296 lab=vss}
T {output pair density at 2.2 uA} 90 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1950 0 0 {name=RB4 W=0.35 L=224 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1920 0 1 {name=l297 lab=rz}
C {devices/lab_pin.sym} 0 1980 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l299 lab=vss}
T {tail node 0.5 V} 90 1930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2120 0 0 {name=MB7 W=4.2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2150 0 1 {name=l300 lab=nb}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l301 lab=refp}
C {devices/lab_pin.sym} 20 2090 0 1 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 20 2120 0 1 {name=l303 lab=vdd}
T {2.4 uA, tails 13.5 uA at tt} 90 2100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2290 0 0 {name=MB8 W=5.54 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2260 0 1 {name=l304 lab=nb}
C {devices/lab_pin.sym} -20 2290 0 0 {name=l305 lab=nb}
C {devices/lab_pin.sym} 20 2320 0 1 {name=l306 lab=rnb}
C {devices/lab_pin.sym} 20 2290 0 1 {name=l307 lab=vss}
T {tail density at 2.4 uA} 90 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2460 0 0 {name=RB8 W=0.35 L=102.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l308 lab=rnb}
C {devices/lab_pin.sym} 0 2490 0 1 {name=l309 lab=vss}
C {devices/lab_pin.sym} -20 2460 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2630 0 0 {name=MB5 W=5.54 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l311 lab=pb}
C {devices/lab_pin.sym} -20 2630 0 0 {name=l312 lab=nb}
C {devices/lab_pin.sym} 20 2660 0 1 {name=l313 lab=rnb5}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l314 lab=vss}
T {as MB8, so the sources follow the tails} 90 2610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2800 0 0 {name=RB5 W=0.35 L=102.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l315 lab=rnb5}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l316 lab=vss}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2970 0 0 {name=MB6 W=5.28 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3000 0 1 {name=l318 lab=pb}
C {devices/lab_pin.sym} -20 2970 0 0 {name=l319 lab=pb}
C {devices/lab_pin.sym} 20 2940 0 1 {name=l320 lab=rpb}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l321 lab=vdd}
T {source density at 2.4 uA} 90 2950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3140 0 0 {name=RB6 W=0.35 L=118.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3110 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l323 lab=rpb}
C {devices/lab_pin.sym} -20 3140 0 0 {name=l324 lab=vss}
T {ratio trimmed for no common-mode current at tt} 90 3120 0 0 0.2 0.2 {}
T {PICOAMPERE CHAIN} 1140 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 80 0 0 {name=MC1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 110 0 1 {name=l49 lab=na}
C {devices/lab_pin.sym} 1180 80 0 0 {name=l50 lab=bp}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l52 lab=vdd}
T {1.6 uA} 1290 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MC2 W=21 L=4 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l53 lab=na}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l54 lab=na}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l56 lab=vss}
T {unit fingers for the ratio} 1290 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 420 0 0 {name=MC3 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 1 {name=l57 lab=pc}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l58 lab=na}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l60 lab=vss}
T {36 nA} 1290 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 590 0 0 {name=MC4 W=21 L=4 nf=50 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l61 lab=pc}
C {devices/lab_pin.sym} 1180 590 0 0 {name=l62 lab=pc}
C {devices/lab_pin.sym} 1220 560 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 590 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 760 0 0 {name=MC5 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 790 0 1 {name=l65 lab=nc}
C {devices/lab_pin.sym} 1180 760 0 0 {name=l66 lab=pc}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 760 0 1 {name=l68 lab=vdd}
T {0.7 nA} 1290 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 930 0 0 {name=MC6 W=25.2 L=16 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l69 lab=nc}
C {devices/lab_pin.sym} 1180 930 0 0 {name=l70 lab=nc}
C {devices/lab_pin.sym} 1220 960 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l72 lab=vss}
T {long L lifts Vgs clear of Vdsat at 105 C} 1290 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MC7 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l73 lab=ct}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l74 lab=nc}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l76 lab=vss}
T {13 pA tail at tt} 1290 1080 0 0 0.2 0.2 {}
T {TRANSCONDUCTOR} 2340 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2400 80 0 0 {name=RA1 W=0.35 L=174.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 50 0 1 {name=l77 lab=inp}
C {devices/lab_pin.sym} 2400 110 0 1 {name=l78 lab=a}
C {devices/lab_pin.sym} 2380 80 0 0 {name=l79 lab=vss}
T {1/8 keeps the pA pair linear} 2490 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 250 0 0 {name=RA2 W=0.35 L=24.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 220 0 1 {name=l80 lab=a}
C {devices/lab_pin.sym} 2400 280 0 1 {name=l81 lab=am}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 420 0 0 {name=RA3 W=0.35 L=24.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 390 0 1 {name=l83 lab=am}
C {devices/lab_pin.sym} 2400 450 0 1 {name=l84 lab=b}
C {devices/lab_pin.sym} 2380 420 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 590 0 0 {name=RA4 W=0.35 L=174.65 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 560 0 1 {name=l86 lab=b}
C {devices/lab_pin.sym} 2400 620 0 1 {name=l87 lab=inn}
C {devices/lab_pin.sym} 2380 590 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 760 0 0 {name=MA1 W=8 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l89 lab=da}
C {devices/lab_pin.sym} 2380 760 0 0 {name=l90 lab=a}
C {devices/lab_pin.sym} 2420 790 0 1 {name=l91 lab=ct}
C {devices/lab_pin.sym} 2420 760 0 1 {name=l92 lab=vss}
T {80 um2 for offset} 2490 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 930 0 0 {name=MA5 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 900 0 1 {name=l93 lab=vm}
C {devices/lab_pin.sym} 2380 930 0 0 {name=l94 lab=vzero}
C {devices/lab_pin.sym} 2420 960 0 1 {name=l95 lab=da}
C {devices/lab_pin.sym} 2420 930 0 1 {name=l96 lab=vss}
T {small drain, leakage at 105 C} 2490 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=MA2 W=8 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l97 lab=db}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l98 lab=b}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l99 lab=ct}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1270 0 0 {name=MA6 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1240 0 1 {name=l101 lab=ld}
C {devices/lab_pin.sym} 2380 1270 0 0 {name=l102 lab=vzero}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l103 lab=db}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=MA3 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 1 {name=l105 lab=ld}
C {devices/lab_pin.sym} 2380 1440 0 0 {name=l106 lab=lg}
C {devices/lab_pin.sym} 2420 1410 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2420 1440 0 1 {name=l108 lab=vdd}
T {standard Vt, no leakage at 105 C} 2490 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1610 0 0 {name=MA4 W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1640 0 1 {name=l109 lab=vm}
C {devices/lab_pin.sym} 2380 1610 0 0 {name=l110 lab=lg}
C {devices/lab_pin.sym} 2420 1580 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2420 1610 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1780 0 0 {name=MA7 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1810 0 1 {name=l113 lab=vzero}
C {devices/lab_pin.sym} 2380 1780 0 0 {name=l114 lab=end}
C {devices/lab_pin.sym} 2420 1750 0 1 {name=l115 lab=ld}
C {devices/lab_pin.sym} 2420 1780 0 1 {name=l116 lab=vdd}
T {copy of MR1, same junctions on ld as on vm} 2490 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1950 0 0 {name=CL W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1920 0 1 {name=l117 lab=ld}
C {devices/lab_pin.sym} 2400 1980 0 1 {name=l118 lab=vss}
T {dominant pole of the load loop} 2490 1930 0 0 0.2 0.2 {}
T {LOAD LOOP} 2340 2400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2480 0 0 {name=ML1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2450 0 1 {name=l119 lab=lt}
C {devices/lab_pin.sym} 2380 2480 0 0 {name=l120 lab=ib}
C {devices/lab_pin.sym} 2420 2510 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2420 2480 0 1 {name=l122 lab=vss}
T {1 uA} 2490 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2650 0 0 {name=ML2 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2620 0 1 {name=l123 lab=lgd}
C {devices/lab_pin.sym} 2380 2650 0 0 {name=l124 lab=ld}
C {devices/lab_pin.sym} 2420 2680 0 1 {name=l125 lab=lt}
C {devices/lab_pin.sym} 2420 2650 0 1 {name=l126 lab=vss}
T {holds ld at vzero like vm} 2490 2630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2820 0 0 {name=ML3 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2790 0 1 {name=l127 lab=lg}
C {devices/lab_pin.sym} 2380 2820 0 0 {name=l128 lab=vzero}
C {devices/lab_pin.sym} 2420 2850 0 1 {name=l129 lab=lt}
C {devices/lab_pin.sym} 2420 2820 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2990 0 0 {name=ML4 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 3020 0 1 {name=l131 lab=lgd}
C {devices/lab_pin.sym} 2380 2990 0 0 {name=l132 lab=lgd}
C {devices/lab_pin.sym} 2420 2960 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2420 2990 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 3160 0 0 {name=ML5 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 3190 0 1 {name=l135 lab=lg}
C {devices/lab_pin.sym} 2380 3160 0 0 {name=l136 lab=lgd}
C {devices/lab_pin.sym} 2420 3130 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2420 3160 0 1 {name=l138 lab=vdd}
T {INTEGRATOR} 3540 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 80 0 0 {name=CI W=30 L=30 MF=33 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 50 0 1 {name=l139 lab=vc}
C {devices/lab_pin.sym} 3600 110 0 1 {name=l140 lab=vm}
T {60 pF, loop crossover} 3690 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=MI1 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 220 0 1 {name=l141 lab=it}
C {devices/lab_pin.sym} 3580 250 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 3620 280 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 3620 250 0 1 {name=l144 lab=vss}
T {1 uA} 3690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 420 0 0 {name=MI2 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 390 0 1 {name=l145 lab=id}
C {devices/lab_pin.sym} 3580 420 0 0 {name=l146 lab=vm}
C {devices/lab_pin.sym} 3620 450 0 1 {name=l147 lab=it}
C {devices/lab_pin.sym} 3620 420 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 590 0 0 {name=MI3 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 560 0 1 {name=l149 lab=n1}
C {devices/lab_pin.sym} 3580 590 0 0 {name=l150 lab=vzero}
C {devices/lab_pin.sym} 3620 620 0 1 {name=l151 lab=it}
C {devices/lab_pin.sym} 3620 590 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 760 0 0 {name=MI4 W=1.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 790 0 1 {name=l153 lab=id}
C {devices/lab_pin.sym} 3580 760 0 0 {name=l154 lab=id}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 3620 760 0 1 {name=l156 lab=vdd}
T {same density as MI6, so n1 = id at balance} 3690 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 930 0 0 {name=MI5 W=1.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 960 0 1 {name=l157 lab=n1}
C {devices/lab_pin.sym} 3580 930 0 0 {name=l158 lab=id}
C {devices/lab_pin.sym} 3620 900 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 3620 930 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3600 1100 0 0 {name=RI W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1070 0 1 {name=l161 lab=n1}
C {devices/lab_pin.sym} 3600 1130 0 1 {name=l162 lab=id}
C {devices/lab_pin.sym} 3580 1100 0 0 {name=l163 lab=vss}
T {low first-stage gain, so the channel's operating point converges at slow_cold} 3690 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1270 0 0 {name=MI6 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1300 0 1 {name=l164 lab=vc}
C {devices/lab_pin.sym} 3580 1270 0 0 {name=l165 lab=n1}
C {devices/lab_pin.sym} 3620 1240 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 3620 1270 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1440 0 0 {name=MI7 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1410 0 1 {name=l168 lab=vc}
C {devices/lab_pin.sym} 3580 1440 0 0 {name=l169 lab=ib}
C {devices/lab_pin.sym} 3620 1470 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l171 lab=vss}
T {2.5 uA} 3690 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1610 0 0 {name=CM W=42 L=42 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3600 1580 0 1 {name=l172 lab=vc}
C {devices/lab_pin.sym} 3600 1640 0 1 {name=l173 lab=nz}
T {local loop of the integrator} 3690 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 1780 0 0 {name=RZ W=0.35 L=39.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 1750 0 1 {name=l174 lab=nz}
C {devices/lab_pin.sym} 3600 1810 0 1 {name=l175 lab=n1}
C {devices/lab_pin.sym} 3580 1780 0 0 {name=l176 lab=vss}
T {zero in the left half plane} 3690 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1950 0 0 {name=MR1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 1980 0 1 {name=l177 lab=vc}
C {devices/lab_pin.sym} 3580 1950 0 0 {name=l178 lab=end}
C {devices/lab_pin.sym} 3620 1920 0 1 {name=l179 lab=vm}
C {devices/lab_pin.sym} 3620 1950 0 1 {name=l180 lab=vdd}
T {shorts the capacitor while disabled, long L for little leakage at 105 C} 3690 1930 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 4740 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4800 80 0 0 {name=RP1 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 50 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 4800 110 0 1 {name=l182 lab=rp1}
C {devices/lab_pin.sym} 4780 80 0 0 {name=l183 lab=vss}
T {0.27 V for noise} 4890 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 250 0 0 {name=RP2 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 220 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 4800 280 0 1 {name=l185 lab=rp2}
C {devices/lab_pin.sym} 4780 250 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 420 0 0 {name=MP1 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 450 0 1 {name=l187 lab=outp}
C {devices/lab_pin.sym} 4780 420 0 0 {name=l188 lab=pb}
C {devices/lab_pin.sym} 4820 390 0 1 {name=l189 lab=rp1}
C {devices/lab_pin.sym} 4820 420 0 1 {name=l190 lab=vdd}
T {13.5 uA, Vdsat 0.25 V at 105 C} 4890 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 590 0 0 {name=MP2 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 620 0 1 {name=l191 lab=outn}
C {devices/lab_pin.sym} 4780 590 0 0 {name=l192 lab=pb}
C {devices/lab_pin.sym} 4820 560 0 1 {name=l193 lab=rp2}
C {devices/lab_pin.sym} 4820 590 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 760 0 0 {name=MO1 W=32 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 730 0 1 {name=l195 lab=dn}
C {devices/lab_pin.sym} 4780 760 0 0 {name=l196 lab=vc}
C {devices/lab_pin.sym} 4820 790 0 1 {name=l197 lab=s1}
C {devices/lab_pin.sym} 4820 760 0 1 {name=l198 lab=vss}
T {gates across the integrating capacitor} 4890 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 930 0 0 {name=MO2 W=32 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 900 0 1 {name=l199 lab=dp}
C {devices/lab_pin.sym} 4780 930 0 0 {name=l200 lab=vm}
C {devices/lab_pin.sym} 4820 960 0 1 {name=l201 lab=s2}
C {devices/lab_pin.sym} 4820 930 0 1 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 1100 0 0 {name=RO W=0.35 L=13.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 1070 0 1 {name=l203 lab=s1}
C {devices/lab_pin.sym} 4800 1130 0 1 {name=l204 lab=s2}
C {devices/lab_pin.sym} 4780 1100 0 0 {name=l205 lab=vss}
T {gm of the output stage} 4890 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1270 0 0 {name=MT1 W=32 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1240 0 1 {name=l206 lab=s1}
C {devices/lab_pin.sym} 4780 1270 0 0 {name=l207 lab=nb}
C {devices/lab_pin.sym} 4820 1300 0 1 {name=l208 lab=rt1}
C {devices/lab_pin.sym} 4820 1270 0 1 {name=l209 lab=vss}
T {Vdsat 0.16 V at 105 C} 4890 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1440 0 0 {name=MT2 W=32 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4820 1410 0 1 {name=l210 lab=s2}
C {devices/lab_pin.sym} 4780 1440 0 0 {name=l211 lab=nb}
C {devices/lab_pin.sym} 4820 1470 0 1 {name=l212 lab=rt2}
C {devices/lab_pin.sym} 4820 1440 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4800 1610 0 0 {name=RT1 W=0.35 L=16.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 1580 0 1 {name=l214 lab=rt1}
C {devices/lab_pin.sym} 4800 1640 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 4780 1610 0 0 {name=l216 lab=vss}
T {0.24 V for noise} 4890 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 1780 0 0 {name=RT2 W=0.35 L=16.95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 1750 0 1 {name=l217 lab=rt2}
C {devices/lab_pin.sym} 4800 1810 0 1 {name=l218 lab=vss}
C {devices/lab_pin.sym} 4780 1780 0 0 {name=l219 lab=vss}
T {ENABLE} 5940 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 80 0 0 {name=ME1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 50 0 1 {name=l220 lab=enb}
C {devices/lab_pin.sym} 5980 80 0 0 {name=l221 lab=en}
C {devices/lab_pin.sym} 6020 110 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 6020 80 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6000 250 0 0 {name=ME2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 280 0 1 {name=l224 lab=enb}
C {devices/lab_pin.sym} 5980 250 0 0 {name=l225 lab=en}
C {devices/lab_pin.sym} 6020 220 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 6020 250 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6000 420 0 0 {name=ME3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 390 0 1 {name=l228 lab=end}
C {devices/lab_pin.sym} 5980 420 0 0 {name=l229 lab=enb}
C {devices/lab_pin.sym} 6020 450 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 6020 420 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6000 590 0 0 {name=ME4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 620 0 1 {name=l232 lab=end}
C {devices/lab_pin.sym} 5980 590 0 0 {name=l233 lab=enb}
C {devices/lab_pin.sym} 6020 560 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 6020 590 0 1 {name=l235 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6000 760 0 0 {name=ME5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 790 0 1 {name=l236 lab=pb}
C {devices/lab_pin.sym} 5980 760 0 0 {name=l237 lab=end}
C {devices/lab_pin.sym} 6020 730 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 6020 760 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6000 930 0 0 {name=ME6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6020 900 0 1 {name=l240 lab=nb}
C {devices/lab_pin.sym} 5980 930 0 0 {name=l241 lab=enb}
C {devices/lab_pin.sym} 6020 960 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 6020 930 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 1100 0 0 {name=ME7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 1070 0 1 {name=l244 lab=outn}
C {devices/lab_pin.sym} 5980 1100 0 0 {name=l245 lab=end}
C {devices/lab_pin.sym} 6020 1130 0 1 {name=l246 lab=dn}
C {devices/lab_pin.sym} 6020 1100 0 1 {name=l247 lab=vss}
T {pair drains open while disabled} 6090 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 1270 0 0 {name=ME8 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 1300 0 1 {name=l248 lab=outn}
C {devices/lab_pin.sym} 5980 1270 0 0 {name=l249 lab=enb}
C {devices/lab_pin.sym} 6020 1240 0 1 {name=l250 lab=dn}
C {devices/lab_pin.sym} 6020 1270 0 1 {name=l251 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6000 1440 0 0 {name=ME9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 1410 0 1 {name=l252 lab=outp}
C {devices/lab_pin.sym} 5980 1440 0 0 {name=l253 lab=end}
C {devices/lab_pin.sym} 6020 1470 0 1 {name=l254 lab=dp}
C {devices/lab_pin.sym} 6020 1440 0 1 {name=l255 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6000 1610 0 0 {name=ME10 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6020 1640 0 1 {name=l256 lab=outp}
C {devices/lab_pin.sym} 5980 1610 0 0 {name=l257 lab=enb}
C {devices/lab_pin.sym} 6020 1580 0 1 {name=l258 lab=dp}
C {devices/lab_pin.sym} 6020 1610 0 1 {name=l259 lab=vdd}
T {WIRE LOADS} 7140 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 7200 80 0 0 {name=CW1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 7200 50 0 1 {name=l260 lab=outp}
C {devices/lab_pin.sym} 7200 110 0 1 {name=l261 lab=vss}
C {devices/capa.sym} 7200 250 0 0 {name=CW2 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 7200 220 0 1 {name=l262 lab=outn}
C {devices/lab_pin.sym} 7200 280 0 1 {name=l263 lab=vss}
C {devices/capa.sym} 7200 420 0 0 {name=CW3 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 7200 390 0 1 {name=l264 lab=vm}
C {devices/lab_pin.sym} 7200 450 0 1 {name=l265 lab=vss}
C {devices/capa.sym} 7200 590 0 0 {name=CW4 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 7200 560 0 1 {name=l266 lab=vc}
C {devices/lab_pin.sym} 7200 620 0 1 {name=l267 lab=vss}
T {FAST ACQUISITION} 8340 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 80 0 0 {name=MF1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 50 0 1 {name=l301 lab=ct}
C {devices/lab_pin.sym} 8380 80 0 0 {name=l302 lab=fg}
C {devices/lab_pin.sym} 8420 110 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 8420 80 0 1 {name=l304 lab=vss}
T {about 0.1 uA of tail in fast mode, 8000 times the slow tail} 8490 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 250 0 0 {name=MF2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 220 0 1 {name=l305 lab=fg}
C {devices/lab_pin.sym} 8380 250 0 0 {name=l306 lab=fast}
C {devices/lab_pin.sym} 8420 280 0 1 {name=l307 lab=ib}
C {devices/lab_pin.sym} 8420 250 0 1 {name=l308 lab=vss}
T {T-gate from the ib diode} 8490 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 420 0 0 {name=MF3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 390 0 1 {name=l309 lab=ib}
C {devices/lab_pin.sym} 8380 420 0 0 {name=l310 lab=fastb}
C {devices/lab_pin.sym} 8420 450 0 1 {name=l311 lab=fg}
C {devices/lab_pin.sym} 8420 420 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 8400 590 0 0 {name=MF4 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 560 0 1 {name=l313 lab=fg}
C {devices/lab_pin.sym} 8380 590 0 0 {name=l314 lab=fastb}
C {devices/lab_pin.sym} 8420 620 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 8420 590 0 1 {name=l316 lab=vss}
T {holds MF1 off, so it adds no leakage to the pA tail at 105 C} 8490 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 760 0 0 {name=MF5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 730 0 1 {name=l317 lab=fastb}
C {devices/lab_pin.sym} 8380 760 0 0 {name=l318 lab=fast}
C {devices/lab_pin.sym} 8420 790 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 8420 760 0 1 {name=l320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8400 930 0 0 {name=MF6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8420 900 0 1 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 8380 930 0 0 {name=l322 lab=fast}
C {devices/lab_pin.sym} 8420 960 0 1 {name=l323 lab=fastb}
C {devices/lab_pin.sym} 8420 930 0 1 {name=l324 lab=vdd}
