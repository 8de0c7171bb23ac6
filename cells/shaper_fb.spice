* SLOTA shaper feedback
.subckt shaper_fb SUM FB RS RSB VDD VSS

* Ci, 2.80 pF for 5 mV/fC after the output pole, fixed so that the gain is the same in both ranges
XCI1 SUM FB sky130_fd_pr__cap_mim_m3_1 w=26.33 l=26.33
XCI2 SUM FB sky130_fd_pr__cap_mim_m3_1 w=26.33 l=26.33
* Ri in about 5.0 kOhm units, scaled with Rd
* 250 ns: ten units and the switch, about 50 kOhm
XRIF1 FB NRIF1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF2 NRIF1 NRIF2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF3 NRIF2 NRIF3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF4 NRIF3 NRIF4 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF5 NRIF4 NRIF5 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF6 NRIF5 NRIF6 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF7 NRIF6 NRIF7 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF8 NRIF7 NRIF8 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF9 NRIF8 NRIF9 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIF10 NRIF9 FMID VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
* 1 us: thirty-four more, about 220 kOhm, at the SUM end where the switch sees no swing
XRIS1 FMID NRIS1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS2 NRIS1 NRIS2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS3 NRIS2 NRIS3 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS4 NRIS3 NRIS4 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS5 NRIS4 NRIS5 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS6 NRIS5 NRIS6 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS7 NRIS6 NRIS7 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS8 NRIS7 NRIS8 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS9 NRIS8 NRIS9 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS10 NRIS9 NRIS10 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS11 NRIS10 NRIS11 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS12 NRIS11 NRIS12 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS13 NRIS12 NRIS13 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS14 NRIS13 NRIS14 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS15 NRIS14 NRIS15 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS16 NRIS15 NRIS16 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS17 NRIS16 NRIS17 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS18 NRIS17 NRIS18 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS19 NRIS18 NRIS19 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS20 NRIS19 NRIS20 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS21 NRIS20 NRIS21 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS22 NRIS21 NRIS22 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS23 NRIS22 NRIS23 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS24 NRIS23 NRIS24 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS25 NRIS24 NRIS25 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS26 NRIS25 NRIS26 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS27 NRIS26 NRIS27 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS28 NRIS27 NRIS28 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS29 NRIS28 NRIS29 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS30 NRIS29 NRIS30 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS31 NRIS30 NRIS31 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS32 NRIS31 NRIS32 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS33 NRIS32 NRIS33 VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
XRIS34 NRIS33 SUM VSS sky130_fd_pr__res_high_po w=0.35 l=4.48
* switch, 0.38 kOhm at tt and 1.6 kOhm at ss, -20 C
XMSFN FMID RSB SUM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSFP FMID RS SUM VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wire loads, estimated, dropped once drawn
CW1 SUM VSS 4f
CW2 FMID VSS 3f
CW3 FB VSS 5f
.ends shaper_fb
