* SLOTA shaper amplifier, two-stage Miller
.subckt shaper_amp INN INP AMP OUT RS RSB IB VDD VSS

* Bias: one nfet_01v8 unit (w=16 l=2) per 10 uA, each with a
* 7.9 kOhm source resistor (79 mV at 10 uA). The degeneration lowers the
* noise current of the tail and output sink; long L and equal units for matching.
* MB: diode that holds the IB pin.
XMB IB IB MBS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRB MBS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
* RF, MCF: 51 kOhm and a 10x10 um MOS capacitor (about 0.85 pF plus
* the mirror gates) low-pass the mirror gate line near 1 MHz, so the noise of
* MB does not reach the tail and the output sink at high frequency.
XRF IB NBG VSS sky130_fd_pr__res_high_po w=0.35 l=50
XMCF VSS NBG VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* MT: tail, 10 units = 100 uA; low overdrive keeps it saturated at 0.29 V
* (ss, -20 C, 1.62 V, INP = 0.85 V).
XMT1 TAIL NBG MT1S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT1 MT1S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT2 TAIL NBG MT2S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT2 MT2S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT3 TAIL NBG MT3S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT3 MT3S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT4 TAIL NBG MT4S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT4 MT4S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT5 TAIL NBG MT5S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT5 MT5S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT6 TAIL NBG MT6S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT6 MT6S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT7 TAIL NBG MT7S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT7 MT7S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT8 TAIL NBG MT8S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT8 MT8S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT9 TAIL NBG MT9S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT9 MT9S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XMT10 TAIL NBG MT10S VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRT10 MT10S VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
* M1 (INN), M2 (INP): nfet_01v8_lvt input pair, 4 fingers of 60/0.5 each side at 50 uA.
* The pair sets the amplifier's noise in the shaping band, so it takes most of the current,
* at gm/Id near 24 (about 1.2 mS a side). INN drives the diode side, so AMP inverts INN.
XM1A ND INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2A N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM1B ND INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2B N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM1C ND INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2C N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM1D ND INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM2D N1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* M3, M4: pfet_01v8_lvt mirror load, two 45.7/1 units a side. They take M6's length and current
* density (0.55 uA per square), so N1 sits at ND's level and the systematic offset stays below
* 0.1 mV at every corner. Vsg is about 0.6 V, which leaves M1 0.5 V above saturation at
* INP = 1.5 V, 1.98 V, ff, 85 C.
XM3A ND ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45.7 l=1 ad=13.253 as=13.253 pd=91.98 ps=91.98
XM4A N1 ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45.7 l=1 ad=13.253 as=13.253 pd=91.98 ps=91.98
XM3B ND ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45.7 l=1 ad=13.253 as=13.253 pd=91.98 ps=91.98
XM4B N1 ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=45.7 l=1 ad=13.253 as=13.253 pd=91.98 ps=91.98
* M6: second-stage common source, 4 fingers of 32/1 at 70 uA: gm6 = 0.81 mS keeps the
* second pole well above the crossover with the feedback network and Ro as load; L = 1 for
* second-stage gain.
XM6A AMP N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6B AMP N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6C AMP N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM6D AMP N1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* M7: output sink, 7 bias units = 70 uA; AMP stays linear down to 0.57 V at
* ss, -20 C, 1.62 V.
XM7A AMP NBG M7AS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7A M7AS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XM7B AMP NBG M7BS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7B M7BS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XM7C AMP NBG M7CS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7C M7CS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XM7D AMP NBG M7DS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7D M7DS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XM7E AMP NBG M7ES VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7E M7ES VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XM7F AMP NBG M7FS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7F M7FS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
XM7G AMP NBG M7GS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR7G M7GS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7
* Compensation. RZ (2.46 kOhm, about 2/gm6) puts the Miller zero in the
* left half plane. CCA: fast range, 4 MIM units of 0.875 pF = 3.50 pF (GBW about 50 MHz).
XRZ N1 NZ VSS sky130_fd_pr__res_high_po w=0.35 l=1.5
XCCA1 NZ AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCA2 NZ AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCA3 NZ AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCA4 NZ AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
* CCB: slow range adds 12 units = 10.50 pF (4x in all, a quarter of the GBW),
* through RZB (1.46 kOhm) and MS1 (about 0.4 kOhm), which keep the zero of
* this branch in the left half plane at every corner.
XRZB N1 NB VSS sky130_fd_pr__res_high_po w=0.35 l=0.5
XCCB1 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB2 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB3 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB4 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB5 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB6 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB7 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB8 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB9 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB10 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB11 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
XCCB12 PA AMP sky130_fd_pr__cap_mim_m3_1 w=20.77 l=20.77
* MS1: TG, on when RS is high (slow); N 4/0.15, P 16/0.35 for a low on-resistance
* at 0.9 to 1.4 V.
XMS1N NB RS PA VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1P NB RSB PA VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MS2: TG, on when RS is low (fast): shorts CCB (PA to AMP) so the idle segment
* never floats; minimum size, it carries no signal current.
XMS2N PA RSB AMP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2P PA RS AMP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output pole, outside the loop: Ro into Co and the 2 pF load
* It ends the noise bandwidth near 2.6 MHz (250 ns) and 0.58 MHz (1 us), with the
* same ratio to the shaping time in both ranges so that the gain does not change.
* Co sets the pole's own kT/C at OUT, so it is large.
* Ro: about 5.1 kOhm at 250 ns
XROF AMP RMID VSS sky130_fd_pr__res_high_po w=0.35 l=4.585
* 1 us: three more units, about 22.7 kOhm in all
XROS1 RMID NROS1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.404
XROS2 NROS1 NROS2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.404
XROS3 NROS2 OUT VSS sky130_fd_pr__res_high_po w=0.35 l=5.404
* MSO: TG, on when RS is low (fast), shorts the 1 us units; wide so that its
* resistance stays a small part of Ro at ss, -20 C
XMSON RMID RSB OUT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSOP RMID RS OUT VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* Co, 10.0 pF in four MIM units, bottom plates on VSS
XCO1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCO2 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCO3 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
XCO4 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
* wire loads, estimated, dropped once drawn
CW1 N1 VSS 5f
CW2 ND VSS 3f
CW3 AMP VSS 6f
CW4 TAIL VSS 4f
CW5 NZ VSS 3f
CW6 PA VSS 4f
CW7 NBG VSS 5f
CW8 RMID VSS 3f
.ends shaper_amp
