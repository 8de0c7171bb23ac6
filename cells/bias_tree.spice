* SLOTA bias tree: mirrors from IREF, filtered gate lines, reset replica buffers
.subckt bias_tree IREF VBN4 VBN3 VBP5 VBP6 VBNS VGFR VGF VGP V1R V1RF IBSH VDD VSS

* reference, 10 uA pushed into IREF
xmnr IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS reference at M6's current density
xmn6 p6 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6 p6 p6 VDD VDD sky130_fd_pr__pfet_01v8 w=19.54 l=1 ad=5.667 as=5.667 pd=39.66 ps=39.66

* PMOS mirror outputs, 10 uA each unless noted
xmpa n4 p6 VDD VDD sky130_fd_pr__pfet_01v8 w=19.54 l=1 ad=5.667 as=5.667 pd=39.66 ps=39.66
xmpb n3 p6 VDD VDD sky130_fd_pr__pfet_01v8 w=19.54 l=1 ad=5.667 as=5.667 pd=39.66 ps=39.66
xmpc IBSH p6 VDD VDD sky130_fd_pr__pfet_01v8 w=19.54 l=1 ad=5.667 as=5.667 pd=39.66 ps=39.66
* 1 uA for the If reference
xmpd nif p6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.954 l=1 ad=0.5667 as=0.5667 pd=4.488 ps=4.488
* 2 uA tails of the two buffers
xmpe tgf p6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.908 l=1 ad=1.133 as=1.133 pd=8.396 ps=8.396
xmpf tgp p6 VDD VDD sky130_fd_pr__pfet_01v8 w=3.908 l=1 ad=1.133 as=1.133 pd=8.396 ps=8.396

* M1R's sink, 37.5 uA, straight from IREF
* A filtered gate here would let V1R overshoot at power-up, and VGFR would then come down at
* the slew that If allows. Its noise reaches the CSA only through filtered lines.
xm1rs V1R IREF VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58

* M4 replica at M4's current density
xmn4 n4 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=3.26 l=9.01 ad=0.9454 as=0.9454 pd=7.1 ps=7.1

* NMOS cascode gate, a weak diode so that node A sits near 0.55 V
xmn3 n3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate
xmn5 p5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5 p5 p5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* If, 10 nA: both ends in weak inversion so the sink needs only about 0.1 V
xmnifd nif nif VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnif VGFR nif VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VGF buffer, PMOS input because VGF can sit near 0.2 V
* The offset between the VGF and VGP buffers sets the reset's pole-zero match, so the pair and
* the mirror are large.
xmgfa dgf vgff tgf VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgfb VGF VGF tgf VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgfc dgf dgf VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgfd VGF dgf VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VGP buffer, the same, driving the pole-zero stack's gates
xmgpa dgp vgff tgp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgpb VGP VGP tgp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgpc dgp dgp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmgpd VGP dgp VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate-line filters near 5 kHz
* Poly would need millimetres for megohms, so the resistors are long triode MOS stacks. Each
* stack's type keeps it conducting at every corner: NMOS for the low node p6, lvt PMOS with its
* well on its own line for n4, IREF, V1R, n3 and p5. VGFR runs from 0.2 V at slow_cold to 1.3 V
* at fast_hot, so each of its NMOS units has an lvt PMOS beside it.
* The NMOS units are 0.5 um wide because nfet_01v8 at 0.42 by 20 um fails the ss operating point.
xrf6_1 p6 VDD rf6_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_2 rf6_1 VDD rf6_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_3 rf6_2 VDD rf6_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_4 rf6_3 VDD rf6_4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_5 rf6_4 VDD rf6_5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_6 rf6_5 VDD rf6_6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_7 rf6_6 VDD rf6_7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6_8 rf6_7 VDD VBP6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf6 VDD VBP6 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* M4's own gate, about 8.5 pF, is this filter's capacitor
xrf4_1 n4 VSS rf4_1 n4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf4_2 rf4_1 VSS VBN4 n4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink line for the follower
xrfs_1 IREF VSS rfs_1 IREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfs_2 rfs_1 VSS rfs_2 IREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfs_3 rfs_2 VSS rfs_3 IREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfs_4 rfs_3 VSS VBNS IREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcfs VBNS VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* replica line into the VGF and VGP buffers, so If's noise does not reach the gates
* An NMOS unit alone is nearly off at fast_hot, and vgff then lagged VGFR by 45 mV after 1 ms.
xrfg_1 VGFR VDD rfg_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_1 VGFR VSS rfg_1 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_2 rfg_1 VDD rfg_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_2 rfg_1 VSS rfg_2 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_3 rfg_2 VDD rfg_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_3 rfg_2 VSS rfg_3 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_4 rfg_3 VDD rfg_4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_4 rfg_3 VSS rfg_4 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_5 rfg_4 VDD rfg_5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_5 rfg_4 VSS rfg_5 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_6 rfg_5 VDD rfg_6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_6 rfg_5 VSS rfg_6 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_7 rfg_6 VDD rfg_7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_7 rfg_6 VSS rfg_7 VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfg_8 rfg_7 VDD vgff VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfgp_8 rfg_7 VSS vgff VGFR sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcfg vgff VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* V1R to the shaper
* One unit keeps the time constant near 50 us at slow_cold, where the unit is barely on, so V1RF
* settles within the start-up budget. 10 pF keeps its kT/C noise near 20 uV.
xrf1_1 V1R VSS V1RF V1R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf1 V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* cascode gate lines
* Nodes A and B are capacitive in the shaping band, so noise on a cascode gate reaches CORE.
xrf3_1 n3 VSS rf3_1 n3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf3_2 rf3_1 VSS rf3_2 n3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf3_3 rf3_2 VSS rf3_3 n3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf3_4 rf3_3 VSS VBN3 n3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf3 VBN3 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xrf5_1 p5 VSS rf5_1 p5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf5_2 rf5_1 VSS rf5_2 p5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf5_3 rf5_2 VSS rf5_3 p5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf5_4 rf5_3 VSS VBP5 p5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf5 VDD VBP5 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* wire loads, estimated
cwgf VGF VSS 20f
cwgp VGP VSS 50f
.ends bias_tree
