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

* dip clamp
* memory keeps the rail's last level through a dip. Once the rail falls about a pfet threshold
* under it, kick follows memory and holds IN and RESET_N low, because no other node of the
* monitor works at a 0.3 V rail and RESET_N would otherwise return with the rail at the dipped level
XMC memory memory VDD memory sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 200 fF keeps memory above 1.3 V through a 20 us dip at ss
XCM memory VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* lvt, so that kick still rises from 1.6 V of memory at ss and 0 C
XMS kick VDD memory memory sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the leak is off while the rail is low and ends kick some 10 ns after the rail returns, once
* READY has fallen and the comparator holds OUT low; its gate area is kept small because a
* rail edge couples kick through it
XML1 kick VDD leak VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XML2 leak VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNK RESET_N kick VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNI IN kick VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lizbrow_schmitt
