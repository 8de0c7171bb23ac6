* SLOTA bias tree: one reference, wide-swing cascoded mirrors, filtered gate lines, reset replica buffers
.subckt bias_tree IREF VBN4 VBN3 VBP5 VBP6 VBNS VGFR VGF VGP V1R V1RS V1RF IBSH IBBH VDD VSS

* reference, 10 uA pushed into IREF
* Rb, about 20 kOhm, holds each cascode gate 0.2 V beyond its mirror gate, so an NMOS output
* needs about 0.4 V and a PMOS output about 0.45 V. Mirror devices are long for low flicker.
xmnr nm ng VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnrc ng IREF nm VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrnb IREF ng VSS sky130_fd_pr__res_high_po w=0.35 l=17

* NMOS outputs, 10 uA each unless noted, one per branch and per channel
* PMOS master
xmno1 no1m ng VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmno1c pc IREF no1m VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VBP5 diode
xmno2 no2m ng VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmno2c p5 IREF no2m VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* VBP6 diode
xmno3 no3m ng VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmno3c p6 IREF no3m VSS sky130_fd_pr__nfet_01v8 w=20 l=5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M1R's replica stage, 43 uA: I1/8 and the 10 uA of M6R
* Its gate is not filtered, because a slow sink lets V1R overshoot at power-up and VGFR then
* comes back at the slew that If allows. Its noise reaches the CSA only through filtered lines.
xmno4 no4m ng VSS VSS sky130_fd_pr__nfet_01v8 w=95 l=20 ad=27.55 as=27.55 pd=190.6 ps=190.6
xmno4c V1RS IREF no4m VSS sky130_fd_pr__nfet_01v8 w=95 l=5 ad=27.55 as=27.55 pd=190.6 ps=190.6

* PMOS master, the same self-biased cascode
xmpr pm pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmprc pg pc pm VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrpb pg pc VSS sky130_fd_pr__res_high_po w=0.35 l=17

* PMOS outputs, 10 uA each unless noted
* M4 replica, 40 uA
xmpo1 po1m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmpo1c n4 pc po1m VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6
* NMOS cascode gate
xmpo2 po2m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo2c n3 pc po2m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* shaper bias
xmpo3 po3m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo3c IBSH pc po3m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* If reference, 1.5 uA, for If near 14 nA
xmpo4 po4m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmpo4c nif pc po4m VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38
* tails of the two buffers, 10 uA each, so VGP recovers quickly after CORE steps
xmpo5 po5m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo5c tgf pc po5m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo6 po6m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo6c tgp pc po6m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* follower sink line
xmpo7 po7m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpo7c ns pc po7m VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* baseline holder bias, 1.5 uA
xmpo8 po8m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmpo8c IBBH pc po8m VDD sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* M4 replica, four fingers of M4 with 8 times its degeneration, at 40 uA
* At one finger the replica branch's noise reached M4 with a current gain of 32, and its flicker
* was the bias tree's largest term at 1 us.
xmn4 n4 n4 r4_1 VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=4 ad=5.438 as=5.438 pd=38.95 ps=38.95
xr4_1 r4_1 r4_2 VSS sky130_fd_pr__res_high_po w=2.85 l=38
xr4_2 r4_2 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=38

* NMOS cascode gate, a weak diode so that node A sits near 0.59 V at tt
xmn3 n3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate
* Sized so that node B sits about 0.15 V below VDD with M6 near weak inversion.
xmp5 p5 p5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18

* M6 replica at M6's current density (M6 is 2.5 of it)
xmp6 p6 p6 VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=15.95 as=15.95 pd=113.2 ps=113.2

* follower sink replica, 10 uA per 2/2 um
xmns ns ns VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* If, 10 nA: both ends in weak inversion so the sink needs only about 0.1 V
xmnifd nif nif VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnif VGFR nif VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VGF buffer, PMOS input because VGF can sit near 0.2 V
* The offset between the VGF and VGP buffers sets the reset's pole-zero match, so the pair and
* the mirror are large.
xmgfa dgf vgff tgf VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgfb VGF VGF tgf VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgfc dgf dgf VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgfd VGF dgf VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* VGP buffer, the same, driving the pole-zero stack's gates
xmgpa dgp vgff tgp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgpb VGP VGP tgp VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgpc dgp dgp VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmgpd VGP dgp VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gate-line filters near 5 kHz
* Poly would need millimetres for megohms, so the resistors are long triode MOS stacks. Each
* stack's type keeps it conducting at every corner: lvt PMOS with its well on its own line for
* n4, ns, n3 and p5. VGFR runs from 0.2 V at slow_cold to 1.3 V at fast_hot, and p6 from 0.9 to
* 1.5 V, so each of their NMOS units has an lvt PMOS beside it.
* The NMOS units are 0.5 um wide because nfet_01v8 at 0.42 by 20 um fails the ss operating point.
* M6 runs near weak inversion, where its gate line's noise counts most, so this line has two
* strings and three times the capacitance.
xrf6ap_1 p6 VSS rf6a_1 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6an_1 p6 VDD rf6a_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6ap_2 rf6a_1 VSS rf6a_2 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6an_2 rf6a_1 VDD rf6a_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6ap_3 rf6a_2 VSS rf6a_3 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6an_3 rf6a_2 VDD rf6a_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6ap_4 rf6a_3 VSS VBP6 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6an_4 rf6a_3 VDD VBP6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6bp_1 p6 VSS rf6b_1 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6bn_1 p6 VDD rf6b_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6bp_2 rf6b_1 VSS rf6b_2 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6bn_2 rf6b_1 VDD rf6b_2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6bp_3 rf6b_2 VSS rf6b_3 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6bn_3 rf6b_2 VDD rf6b_3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf6bp_4 rf6b_3 VSS VBP6 p6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf6bn_4 rf6b_3 VDD VBP6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf6a VDD VBP6 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcf6b VDD VBP6 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
xcf6c VDD VBP6 sky130_fd_pr__cap_mim_m3_1 w=54 l=54
* M4's gate needs a capacitor to VSS well above its own gate-source capacitance, or the gate
* follows the source and the degeneration is lost in the noise. The filter's own noise in the
* shaping band falls as 1/(tau C), so C is large and two units in parallel keep tau short.
xrf4_1 n4 VSS VBN4 n4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf4_2 n4 VSS VBN4 n4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcf4 VBN4 VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* MOS capacitors, four times denser than MIM, for the rest of about 30 pF
xcf4m1 VSS VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4m2 VSS VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4m3 VSS VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4m4 VSS VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4m5 VSS VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcf4m6 VSS VBN4 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink line for the follower
xrfs_1 ns VSS rfs_1 ns sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfs_2 rfs_1 VSS rfs_2 ns sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfs_3 rfs_2 VSS rfs_3 ns sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrfs_4 rfs_3 VSS VBNS ns sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* The resistor's noise in the shaping band falls as 1/(tau C), so C is 80 pF and the time
* constant as long as start-up allows. The NMOS units carry the line at slow_cold, where V1R is
* low and the PMOS units are barely on.
xrf1_1 V1R VSS V1RF V1R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf1_2 V1R VSS V1RF V1R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf1_3 V1R VSS V1RF V1R sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf1_4 V1R VDD V1RF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf1_5 V1R VDD V1RF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcf1a V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1b V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1c V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1d V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1e V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1f V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1g V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xcf1h V1RF VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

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
