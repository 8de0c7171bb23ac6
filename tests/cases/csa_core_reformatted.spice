* The schematic of csa_core inside a larger netlist, with different spacing,
* case, comments and line breaks: still the schematic.
.subckt other a b
R1 a b 1k
.ends

.SUBCKT CSA_CORE in out vdd vss vbn   ; same ports
XM1   d1 in vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4
* a comment inside the block
XM2 d1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2
XM3 out d1 vss vss sky130_fd_pr__nfet_01v8
+ W=2 L=0.5
Cf in out 100f
.ENDS CSA_CORE
