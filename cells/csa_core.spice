* SLOTA charge-sensitive amplifier core
.subckt csa_core IN CORE CFB FOL X V1R VGFR VGF VGP VBN4 VBN3 VBP5 VBP6 VBNS VDD VSS

* input device, from slota/sizing.py: capacitive matching to the detector asks for 290 um, and
* 160 um keeps Vsg near 0.55 V at tt for the top of the window at fast_hot
xm1 a IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.9 ps=174.9

* folded cascode
* M4 and M6 from slota/sizing.py: thermal fraction 0.45 and flicker fraction 0.5 at 1 us for
* M4, M6 at 1 um for output resistance. M3 and M5 are lvt so that nodes A and B keep headroom.
xm4 a VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=110.9 l=9.01 nf=12 ad=17.42 as=17.42 pd=123.9 ps=123.9
xm3 CORE VBN3 a VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xm5 CORE VBP5 b VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=46.71 ps=46.71
xm6 b VBP6 VDD VDD sky130_fd_pr__pfet_01v8 w=78.16 l=1 nf=8 ad=12.75 as=12.75 pd=90.54 ps=90.54

* Cf, 200 fF so that 40 fC moves CORE by 0.2 V, bottom plate on the low-impedance side
xcf IN CFB sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* reset stack, twelve 0.42/5 um units so that .noise and the transient see a line
* At If = 10 nA the 1 nA leakage holds CORE 33 mV above IN (op bench, tt). Shorter units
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
xmpz1 p1 VGP CORE CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz2 p2 VGP p1 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz3 p3 VGP p2 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz4 p4 VGP p3 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz5 p5 VGP p4 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz6 p6 VGP p5 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz7 p7 VGP p6 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz8 p8 VGP p7 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz9 p9 VGP p8 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz10 p10 VGP p9 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz11 p11 VGP p10 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11
xmpz12 X VGP p11 CORE sky130_fd_pr__pfet_01v8_lvt w=16.84 l=5 nf=40 ad=2.497 as=2.497 pd=29.11 ps=29.11

* replicas
* M1R is M1/8 at I1/8, so V1R sits where IN idles.
xm1r V1R V1R VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
* one reset unit at If, diode connected; the bias tree sinks If and buffers VGFR
xmf0 VGFR VGFR V1R V1R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower to the differentiator, outside the loop, lvt for headroom at slow_cold, 60 uA for Cd near 9.4 pF
xmsf VDD CORE FOL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
xmsfs FOL VBNS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire loads, estimated, dropped once the core is drawn
cwa a VSS 20f
cwcore CORE VSS 10f
cwin IN VSS 15f
cwfol FOL VSS 10f
.ends csa_core
