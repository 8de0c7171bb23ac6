* SLOTA range decoder
.subckt range_buf RANGE RS RSB VDD VSS

* RANGE is static and each output drives about 0.1 pF of switch gates, so small inverters do
* RSB
XMN1 RSB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 RSB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* RS
XMN2 RS RSB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 RS RSB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads, estimated, dropped once drawn
CW1 RSB VSS 4f
CW2 RS VSS 4f
.ends range_buf
