* lizbrow_schmitt

.subckt lizbrow_schmitt VDD VSS IN RESET_N

* trigger
* lvt pull-up so x rises from a 0.8 V rail
XMP1 upper IN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 x IN upper VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 upper x VSS VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN1 lower IN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN2 x IN lower VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMN3 lower x VDD VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output
XMPO RESET_N x VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hold-low device, lvt because the standard nfet is marginal at 0.8 V, ss and 0 C
XMNO RESET_N x VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail coupling
* x follows a fast rail return, because OUT can float high through a dip and would otherwise
* turn MPO on and drive RESET_N up on the return edge
XCX x VDD sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends lizbrow_schmitt
