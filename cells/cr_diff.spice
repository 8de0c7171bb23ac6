* SLOTA differentiator
.subckt cr_diff FOL X SUM RS RSB VDD VSS

* Cd = N Cf / G = 9.41 pF (N = 40, Cf = 200 fF, G = 0.85), bottom plates on the driven FOL
XCD1 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD2 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD3 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD4 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD5 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD6 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD7 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
XCD8 X FOL sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1
* Rd in about 2.6 kOhm units, tuned in the channel with the output pole so that 250 ns and
* 1 us peak about 2% early at tt. The passives and the transistors spread the peaking time
* from 0.78 (fast_cold) to 1.32 (ff with high passives, 85 C) of its tt value, so this centres
* the spread between the row's 0.7 and 1.4 of nominal.
* 250 ns: four units and the switch, about 10.4 kOhm
XRDF1 X NRDF1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDF2 NRDF1 NRDF2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDF3 NRDF2 NRDF3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDF4 NRDF3 DMID VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
* 1 us: thirteen more, about 44 kOhm, at the SUM end where the switch sees almost no signal
XRDS1 DMID NRDS1 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS2 NRDS1 NRDS2 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS3 NRDS2 NRDS3 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS4 NRDS3 NRDS4 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS5 NRDS4 NRDS5 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS6 NRDS5 NRDS6 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS7 NRDS6 NRDS7 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS8 NRDS7 NRDS8 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS9 NRDS8 NRDS9 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS10 NRDS9 NRDS10 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS11 NRDS10 NRDS11 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS12 NRDS11 NRDS12 VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
XRDS13 NRDS12 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=1.89
* switch, twice the Ri switch because Rd is five times smaller than Ri
XMSDN DMID RSB SUM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSDP DMID RS SUM VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wire loads, estimated, dropped once drawn
CW1 X VSS 8f
CW2 DMID VSS 3f
CW3 SUM VSS 3f
CW4 FOL VSS 6f
.ends cr_diff
