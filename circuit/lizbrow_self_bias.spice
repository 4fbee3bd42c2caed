* lizbrow self-biased current generator

.subckt lizbrow_self_bias VDD VSS PBIAS NBIAS

* pmos mirror
* one unit carries 4 nA at tt 27 C, and S of 0.25 keeps the loop from a second, high-current operating point at ff and 1.98 V
XMP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* four units, K1 = 4 (about 5 with the drain voltage difference)
XMP1_0 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1_1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1_2 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1_3 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mos voltage divider
* wide diode keeps MN1 in weak inversion up to the ff 70 C current
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* MN2 and MN3 equal, S2/S1 of 97 sets about 20 nA in MN1 at tt 27 C
* minimum channel because the middle node, at 0.1 nA per device at ss 0 C, sets the slowest start-up pole
XMN2_0 PBIAS NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=0.35 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMN2_1 PBIAS NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=0.35 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMN3_0 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=0.35 ad=19.72 as=19.72 pd=136.58 ps=136.58
XMN3_1 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=68 L=0.35 ad=19.72 as=19.72 pd=136.58 ps=136.58

* pbias decoupling
* kept small, since a larger cap slows the pbias pole at ss 0 C and the mirror gates already tie pbias to the rail
XC1 VDD PBIAS sky130_fd_pr__cap_mim_m3_1 W=3 L=3

.ends lizbrow_self_bias
