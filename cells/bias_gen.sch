v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=ib_hi}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=ib_lo}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=ib_pre}
C {devices/opin.sym} -400 -500 0 0 {name=p6 lab=ib_servo}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {unit 16/8, 5 uA core branch, L=8 for supply rejection} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2a W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=core_drain}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vn}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=vr}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {K = 4, separate units for matching} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2b W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=core_drain}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vr}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2c W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=core_drain}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=vr}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2d W=16 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=core_drain}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=vn}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=vr}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=1 L=39.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 lab=vr}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=vss}
T {sets the 5 uA core branch at tt} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M3 W=64 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l24 lab=mirror_drain}
C {devices/lab_pin.sym} -20 260 0 0 {name=l25 lab=vp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 0 {name=l27 lab=vdd}
T {core mirror 64/4, Vsg low enough for the cascodes} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M4 W=64 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l28 lab=vp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l29 lab=vp}
C {devices/lab_pin.sym} 320 230 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M5 W=128 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 0 {name=l32 lab=hi_drain}
C {devices/lab_pin.sym} 580 260 0 0 {name=l33 lab=vp}
C {devices/lab_pin.sym} 620 230 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 620 260 0 0 {name=l35 lab=vdd}
T {2x core} 640 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M6 W=128 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 0 {name=l36 lab=lo_drain}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 lab=vp}
C {devices/lab_pin.sym} 920 230 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 920 260 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M7 W=128 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l40 lab=pre_drain}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l41 lab=vp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M8 W=128 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l44 lab=servo_drain}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l45 lab=vp}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MS1 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 0 {name=l48 lab=su}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 490 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 0 {name=l51 lab=vdd}
T {weak pull-up, 0.6 to 1.7 uA} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MS2 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l52 lab=su}
C {devices/lab_pin.sym} 280 520 0 0 {name=l53 lab=vn}
C {devices/lab_pin.sym} 320 550 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 320 520 0 0 {name=l55 lab=vss}
T {pulls su low once the core runs} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l56 lab=vp}
C {devices/lab_pin.sym} 580 520 0 0 {name=l57 lab=su}
C {devices/lab_pin.sym} 620 550 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 620 520 0 0 {name=l59 lab=vss}
T {start-up kick, 20 pA leak at fast_hot} 640 560 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 520 0 0 {name=C1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 900 490 0 0 {name=l60 lab=vp}
C {devices/lab_pin.sym} 900 550 0 0 {name=l61 lab=vss}
C {devices/capa.sym} 1200 520 0 0 {name=C2 value=5f lvs_ignore=open}
C {devices/lab_pin.sym} 1200 490 0 0 {name=l62 lab=vn}
C {devices/lab_pin.sym} 1200 550 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 1500 520 0 0 {name=C3 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 1500 490 0 0 {name=l64 lab=ib_hi}
C {devices/lab_pin.sym} 1500 550 0 0 {name=l65 lab=vss}
C {devices/capa.sym} 0 780 0 0 {name=C4 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 0 750 0 0 {name=l66 lab=ib_lo}
C {devices/lab_pin.sym} 0 810 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 300 780 0 0 {name=C5 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 300 750 0 0 {name=l68 lab=ib_pre}
C {devices/lab_pin.sym} 300 810 0 0 {name=l69 lab=vss}
C {devices/capa.sym} 600 780 0 0 {name=C6 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 600 750 0 0 {name=l70 lab=ib_servo}
C {devices/lab_pin.sym} 600 810 0 0 {name=l71 lab=vss}
T {CASCODES} -60 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MC2 W=160 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l72 lab=vp}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l73 lab=vn}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l74 lab=core_drain}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l75 lab=vss}
T {K branch drain at vn - Vgs, so supply steps miss it} 40 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1040 0 0 {name=MC3 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 0 {name=l76 lab=vn}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l77 lab=vp}
C {devices/lab_pin.sym} 320 1010 0 0 {name=l78 lab=mirror_drain}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l79 lab=vdd}
T {lvt, gate at vp} 340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1040 0 0 {name=MC_hi W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l80 lab=ib_hi}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l81 lab=vp}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l82 lab=hi_drain}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1040 0 0 {name=MC_lo W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 0 {name=l84 lab=ib_lo}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l85 lab=vp}
C {devices/lab_pin.sym} 920 1010 0 0 {name=l86 lab=lo_drain}
C {devices/lab_pin.sym} 920 1040 0 0 {name=l87 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1040 0 0 {name=MC_pre W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l88 lab=ib_pre}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l89 lab=vp}
C {devices/lab_pin.sym} 1220 1010 0 0 {name=l90 lab=pre_drain}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1040 0 0 {name=MC_servo W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l92 lab=ib_servo}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l93 lab=vp}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l94 lab=servo_drain}
C {devices/lab_pin.sym} 1520 1040 0 0 {name=l95 lab=vdd}
