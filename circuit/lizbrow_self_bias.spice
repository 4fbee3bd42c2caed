* lizbrow self-biased current generator

.subckt lizbrow_self_bias VDD VSS PBIAS NBIAS

* pmos mirror
* one unit carries about 3 nA at tt 27 C, and S of 0.25 keeps the loop from a second, high-current operating point
XMP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* four units, K1 of about 4.7 with the drain voltage difference
XMP1_0 cascode PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1_1 cascode PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1_2 cascode PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1_3 cascode PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cascode bias
* the MN1 branch current through a long diode sets the cascode gate about 0.4 V above NBIAS
XMNC1 cascode cascode NBIAS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mos voltage divider
* S1 of 2 keeps MN1 out of strong inversion at the 0.4 uA of ff 70 C
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN2 and MN3 equal, S2/S1 of 137; the shortest lvt channel and the high ratio keep the middle node pole fast at ss 0 C
* eight 6 um fingers a unit, as drawn, since a single 48 um device takes other width terms of the
* model and carries 8% more current; shared diffusions halve the junction area on the middle and
* top nodes, the slowest nodes of the loop after a kick
XMN2_0_0 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_1 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_2 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_3 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_4 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_5 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_6 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_0_7 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_0 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_1 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_2 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_3 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_4 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_5 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_6 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN2_1_7 divider_top NBIAS middle VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_0 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_1 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_2 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_3 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_4 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_5 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_6 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_0_7 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_0 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_1 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_2 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_3 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_4 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_5 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_6 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625
XMN3_1_7 middle middle VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=0.35 ad=0.87 as=1.0875 pd=6.29 ps=7.8625

* pbias cascode
* hides the MN2 drain from PBIAS, so PBIAS keeps about 2 fF to VSS of its own
XMNC2 PBIAS cascode divider_top VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pbias decoupling
* about 130 fF holds the mirror VSG through rail steps, and it only works if PBIAS has little capacitance to VSS
* more slows the core's relaxation after a kick at ss 0 C, and much less lets the core drop below
* its live current while the middle node lags, so VREF would settle from below
XC1 VDD PBIAS sky130_fd_pr__cap_mim_m3_1 W=8 L=8

.ends lizbrow_self_bias
