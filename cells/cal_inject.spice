* SLOTA test-charge injector
.subckt cal_inject IN CAL CAL_EN VDD VSS

* CAL_EN decoder, static, so small inverters do
XMN1 ENB CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 ENB CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cinj, 100 fF: two units of Cf's size in series, so that Cinj tracks Cf
* Top plates face IN, so that the bottom plates' parasitics sit on the middle node and on T.
XC1 IN MID sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XC2 MID T sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* The middle node is otherwise only capacitors, so an off minimum NMOS gives it a DC level
* at VSS through its leakage.
XMLK MID VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CAL_EN high: T follows CAL through a transmission gate
* CAL stays between 0 and 0.4 V, where the NMOS carries the gate; the PMOS keeps it symmetric
* for a CAL line that a later tile may run higher.
XMTN T EN CAL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTP T ENB CAL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CAL_EN low: T held at VSS, so a step on the shared CAL line injects nothing
XMHD T ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads, estimated, dropped once drawn
CW1 T VSS 3f
CW2 MID VSS 1f
CW3 IN VSS 2f
.ends cal_inject
