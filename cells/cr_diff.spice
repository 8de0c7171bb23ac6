* SLOTA differentiator
.subckt cr_diff FOL X SUM RS RSB VDD VSS

* Cd = N Cf / G = 4.70 pF (N = 20, Cf = 200 fF, G = 0.85), bottom plates on the driven FOL
XCD1 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD2 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD3 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD4 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
* Rd in 6.3 kOhm units, tuned in the channel so that 250 ns and 1 us peak on time
* 250 ns: six units and the switch, 38 kOhm
XRDF1 X NRDF1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDF2 NRDF1 NRDF2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDF3 NRDF2 NRDF3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDF4 NRDF3 NRDF4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDF5 NRDF4 NRDF5 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDF6 NRDF5 DMID VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
* 1 us: nineteen more, at the SUM end where the switch sees almost no signal
XRDS1 DMID NRDS1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS2 NRDS1 NRDS2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS3 NRDS2 NRDS3 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS4 NRDS3 NRDS4 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS5 NRDS4 NRDS5 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS6 NRDS5 NRDS6 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS7 NRDS6 NRDS7 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS8 NRDS7 NRDS8 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS9 NRDS8 NRDS9 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS10 NRDS9 NRDS10 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS11 NRDS10 NRDS11 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS12 NRDS11 NRDS12 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS13 NRDS12 NRDS13 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS14 NRDS13 NRDS14 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS15 NRDS14 NRDS15 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS16 NRDS15 NRDS16 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS17 NRDS16 NRDS17 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS18 NRDS17 NRDS18 VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
XRDS19 NRDS18 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=5.36
* switch, 0.38 kOhm at tt and 1.6 kOhm at ss, -20 C with SUM at 0.85 V
XMSDN DMID RSB SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSDP DMID RS SUM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wire loads, estimated, dropped once drawn
CW1 X VSS 5f
CW2 DMID VSS 3f
CW3 SUM VSS 3f
CW4 FOL VSS 4f
.ends cr_diff
