* csa_core: test stand-in for the schematic of the CSA core (not the real cell)
.subckt csa_core in out vdd vss vbn
XM1 d1 in vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4
XM2 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
+ nf=2
XM3 out d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
Cf in out 100f
.ends csa_core
