* lizbrow delta-threshold output branch

.subckt lizbrow_delta_vth VDD VSS PBIAS VREF SETTLE

* output mirror, K2 = 4 units of MP2
XMP3_0 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3_1 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3_2 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP3_3 VREF PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* threshold device
* S4 of 400 splits the curvature between tt and ff, with VREF near 0.59 V
* the drain goes to the settle diode rather than VSS, which leaves VSD near 0.3 V and VREF still equal to VSG
XMP4_0 SETTLE VSS VREF VREF sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP4_1 SETTLE VSS VREF VREF sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP4_2 SETTLE VSS VREF VREF sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP4_3 SETTLE VSS VREF VREF sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMP4_4 SETTLE VSS VREF VREF sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* settle diode
* six units carry the MP4 current, seventeen more of the same unit in the start-up block compare it with MP3
XMN4_0 SETTLE SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_1 SETTLE SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_2 SETTLE SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_3 SETTLE SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_4 SETTLE SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4_5 SETTLE SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output filter
XC1 VREF VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4

.ends lizbrow_delta_vth
