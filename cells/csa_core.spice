* SLOTA charge-sensitive amplifier core
.subckt csa_core IN CORE CFB FOL X V1R AR VGFR VGF VGP VBN4 VBN3 VBP5 VBP6 VBNS VDD VSS

* input device, from slota/sizing.py: capacitive matching to the detector asks for 286 um, and
* 160 um keeps Vsg near 0.55 V at tt for the top of the window at fast_hot
xm1 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.9 ps=174.9

* folded cascode, current source M4
* The kit's nfet_01v8 noise model gives a saturated M4 about 2.4 times M1's white noise per unit
* of gm, so no plain M4 fits the window at a thermal fraction below one. M4 is degenerated and
* runs near weak inversion, and the resistor's 4kT/R sets most of its noise. slota/sizing.py
* gives 192/1.15 um and 858 Ohm at tt for fractions of 0.45 (thermal) and 0.5 (flicker, 1 us).
* We take 240/1.5 um and 1.1 kOhm (0.32 V), so that the thermal fraction stays under 0.5 at
* fast_hot: measured at tt 0.40 thermal, 0.07 (250 ns) and 0.24 (1 us) flicker.
* 32 fingers so that the bias tree's replica is exactly four of them.
xm4 a VBN4 s4 VSS sky130_fd_pr__nfet_01v8 w=240 l=1.5 nf=32 ad=35.89 as=35.89 pd=257.1 ps=257.1
xr4a s4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=38
xr4b s4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=38
xr4c s4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=38
xr4d s4 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=38
xm3 CORE VBN3 a VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61

* output branch, 24 uA, M5 and M6 wide and near weak inversion
* Together they take about 0.18 V, so 40 fC still fits above CORE at fast_hot, where a is
* 0.36 V. slota/sizing.py asks for 109/1 um for a 0.09 V saturation voltage; 250/1 um leaves
* M6 more room. M6's thermal fraction is 0.16 at tt.
xm5 CORE VBP5 b VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xm6 b VBP6 VDD VDD sky130_fd_pr__pfet_01v8 w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5

* Cf, 200 fF so that 40 fC moves CORE by 0.2 V, bottom plate on the low-impedance side
xcf IN CFB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* reset stack, twelve 0.42/5 um units so that .noise and the transient see a line
* At If near 14 nA the 1 nA leakage holds CORE 45 mV above IN (op bench, tt). Shorter units
* would cut the line noise further but make the stack less linear.
* Wells sit on the CFB end, the highest node, to keep every junction reverse biased.
xmf1 f1 VGF CFB CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf2 f2 VGF f1 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf3 f3 VGF f2 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf4 f4 VGF f3 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf5 f5 VGF f4 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf6 f6 VGF f5 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf7 f7 VGF f6 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf8 f8 VGF f7 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf9 f9 VGF f8 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf10 f10 VGF f9 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf11 f11 VGF f10 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf12 IN VGF f11 CFB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pole-zero copy, N = 40 units a position, one instance a position
* N = 40 halves Rd and Ri against N = 20 for the same time constants.
xmpz1 p1 VGP CORE CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz2 p2 VGP p1 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz3 p3 VGP p2 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz4 p4 VGP p3 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz5 p5 VGP p4 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz6 p6 VGP p5 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz7 p7 VGP p6 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz8 p8 VGP p7 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz9 p9 VGP p8 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz10 p10 VGP p9 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz11 p11 VGP p10 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15
xmpz12 X VGP p11 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.503 as=2.503 pd=29.15 ps=29.15

* replicas
* M1R is M1/8 at I1/8 in a folded replica of the input stage: the bias tree sinks I1/8 plus
* 10 uA at AR, M3R holds AR at node A's level as M3 holds node A, and M6R feeds V1R as M6 feeds
* CORE. M1R then has M1's drain voltage, so V1R sits where IN idles. As a plain diode M1R put
* V1R about 32 mV below IN (DIBL at 0.5 um), and Mpz then carried twice N times the leakage.
xm1r AR V1R VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
xm3r V1R VBN3 AR VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xm6r V1R VBP6 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=15.95 as=15.95 pd=113.2 ps=113.2
* one reset unit at If, diode connected; the bias tree sinks If and buffers VGFR
xmf0 VGFR VGFR V1R V1R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower to the differentiator, outside the loop, lvt for headroom at slow_cold
* 60 uA because it drives Cd, about 9.4 pF. Wide so that FOL keeps 0.1 V over its sink at
* slow_cold.
xmsf VDD CORE FOL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmsfs FOL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends csa_core
