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
* Rd in 2.86 kOhm units, tuned in the channel with the output pole so that 250 ns and
* 1 us peak about 4% late at tt
* 250 ns: four units and the switch, 11.4 kOhm
XRDF1 X NRDF1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDF2 NRDF1 NRDF2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDF3 NRDF2 NRDF3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDF4 NRDF3 DMID VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
* 1 us: thirteen more, 48.6 kOhm, at the SUM end where the switch sees almost no signal
XRDS1 DMID NRDS1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS2 NRDS1 NRDS2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS3 NRDS2 NRDS3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS4 NRDS3 NRDS4 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS5 NRDS4 NRDS5 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS6 NRDS5 NRDS6 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS7 NRDS6 NRDS7 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS8 NRDS7 NRDS8 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS9 NRDS8 NRDS9 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS10 NRDS9 NRDS10 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS11 NRDS10 NRDS11 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS12 NRDS11 NRDS12 VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
XRDS13 NRDS12 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=2.086
* switch, twice the Ri switch because Rd is five times smaller than Ri
XMSDN DMID RSB SUM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSDP DMID RS SUM VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* wire loads, estimated, dropped once drawn
CW1 X VSS 8f
CW2 DMID VSS 3f
CW3 SUM VSS 3f
CW4 FOL VSS 6f
.ends cr_diff
