* csa_core: test stand-in for an extracted netlist (devices plus parasitics)
.subckt csa_core in out vdd vss vbn
XM1 d1 in vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=1.2 as=1.2 pd=9 ps=9
XM2 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=0.5 as=0.5 pd=5 ps=5
XM3 out d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.3 as=0.3 pd=3 ps=3
Cf in out 100f
C0 in vss 3.2f
C1 d1 vss 1.7f
C2 out vss 2.4f
.ends
