* three fingers of one device, the middle one drawn the other way round, and a second device
.subckt pair vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=10 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=6 as=7 ps=8 w=10 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.5k pd=2 as=3 ps=4 w=10 l=1
X3 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=2 l=0.5
C0 a vss 1.5f
.ends
