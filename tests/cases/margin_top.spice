* two-level netlist for the margin probes
.subckt amp vdd vss inp inn out en
XM1 x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=1
XMT tail bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1
XMS out en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XR1 vdd x vss sky130_fd_pr__res_high_po W=0.35 L=10
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
.ends
.subckt top vdd vss a b y en
xamp vdd vss a b y en amp
xload y hold_on vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
