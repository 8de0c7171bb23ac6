* csa_core: test stand-in with the schematic's instance names (not the real cell)
.subckt csa_core IN CORE FOL X VGF VGP VBN3 VBN4 VBP5 VBP6 VBNS VDD VSS
* input device
xm1 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.9 ps=174.9
* M4 with its degeneration, two units in series beside a third from s4 to VSS
xm4 a VBN4 s4 VSS sky130_fd_pr__nfet_01v8 w=110 l=9 nf=12 ad=17 as=17 pd=124 ps=124
xr4a s4 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=2
xr4b r4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2
xr4c s4 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4
* cascodes and M6
xm3 CORE VBN3 a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2 as=2 pd=16 ps=16
xm5 CORE VBP5 b VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=6 as=6 pd=47 ps=47
xm6 b VBP6 VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=1 ad=12 as=12 pd=90 ps=90
* reset and pole-zero stacks
xmf1 f1 VGF CORE CORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmf2 IN VGF f1 CORE sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xmpz1 p1 VGP CORE CORE sky130_fd_pr__pfet_01v8_lvt w=8.42 l=5 nf=20 ad=1.3 as=1.3 pd=15 ps=15
xmpz2 X VGP p1 CORE sky130_fd_pr__pfet_01v8_lvt w=8.42 l=5 nf=20 ad=1.3 as=1.3 pd=15 ps=15
* follower and its sink
xmsf VDD CORE FOL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2 as=2 pd=16 ps=16
xmsfs FOL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.7 as=1.7 pd=12.6 ps=12.6
* a resistor on VSS that belongs to no current source
xrx X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10
xcf IN CORE sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
cwa a VSS 20f
.ends csa_core
