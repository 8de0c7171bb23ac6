* csa_core: test stand-in for an extracted netlist (renumbered, M1 in two parts, parasitics)
.subckt csa_core IN CORE FOL X VGF VGP VBN3 VBN4 VBP5 VBP6 VBNS VDD VSS
X0 s4 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=2
X1 FOL VBNS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.7 pd=12.6 as=1.7 ps=12.6 w=6 l=2
X2 CORE VBN3 a VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=16 as=2 ps=16 w=10 l=0.5
X3 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=12.3 pd=87.5 as=12.3 ps=87.5
+ w=80 l=0.5
X4 p1 VGP CORE CORE sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=15 as=1.3 ps=15 w=8.42 l=5
X5 r4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2
X6 IN VGF f1 CORE sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=5
X7 s4 VBN4 a VSS sky130_fd_pr__nfet_01v8 ad=17 pd=124 as=17 ps=124 w=110 l=9
X8 VDD CORE FOL VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=16 as=2 ps=16 w=10 l=0.5
X9 s4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4
X10 X VGP p1 CORE sky130_fd_pr__pfet_01v8_lvt ad=1.3 pd=15 as=1.3 ps=15 w=8.42 l=5
X11 VDD IN a VDD sky130_fd_pr__pfet_01v8_lvt ad=12.3 pd=87.5 as=12.3 ps=87.5 w=80 l=0.5
X12 b VBP6 VDD VDD sky130_fd_pr__pfet_01v8 ad=12 pd=90 as=12 ps=90 w=78 l=1
X13 f1 VGF CORE CORE sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=5
X14 CORE VBP5 b VDD sky130_fd_pr__pfet_01v8_lvt ad=6 pd=47 as=6 ps=47 w=40 l=0.5
X15 X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
X16 IN CORE sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
C0 IN VSS 3.2f
C1 a VSS 21.4f
C2 s4 VSS 0.8f
C3 CORE VSS 9.7f
.ends
