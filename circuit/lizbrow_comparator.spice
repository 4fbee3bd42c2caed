* lizbrow_comparator

.subckt lizbrow_comparator VDD VSS VREF SENSE SPEED READY OUT

* bias leg
* a Widlar leg, since a resistor from pbias gave only 0.6 of its 1.8 V current at a 1.28 V rail,
* and its body capacitance to VSS starved the tail on a rail step; this leg keeps about 0.8
* four 6.9 Mohm segments feed the diode, about 50 nA at 1.8 V
XRB1 VDD bias1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=940
XRB2 bias1 bias2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=940
XRB3 bias2 bias3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=940
XRB4 bias3 bias_gate VSS sky130_fd_pr__res_xhigh_po w=0.35 l=940
* a twentieth of the mirror's width over length
XMBD bias_gate bias_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten units about the diode, W/L 10 in all
XMBM_1 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_2 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_3 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_4 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_5 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_6 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_7 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_8 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_9 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBM_10 pbias bias_gate bias_source VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about three n kT/q across it, so the leg follows its feed only as a logarithm
* a shorter one gave more current, but the fast hysteresis at fs and 70 C fell toward 20 mV
XRBS bias_source VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=250
* half a mirror unit, weak inversion at 55 to 85 nA
XMB pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds pbias through a rail step against the mirror drains and wire on VSS
XCB pbias VDD sky130_fd_pr__cap_mim_m3_1 W=14 L=14

* ready gating
* lvt pull-up keeps ready_n at the rail from 0.8 V
XMRP ready_n READY VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN ready_n READY VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* ten times the bias leg in both modes, each copy two units of the bias leg's size, interleaved
* with it in one row
XMT1_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT1_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT2_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT2_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT3_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT3_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT4_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT4_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT5_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT5_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29

* fast tail
* two more copies, also two units each, add 0.4 of the tail with SPEED high, for the delay at a
* 1.28 V rail
* five copies left the pair 0.1 V at VREF 0.50 V, fs and 70 C, since the load resistors carry the
* whole tail, and the fast hysteresis fell to 16 mV
XMSP speed_n SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN speed_n SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the switch gate follows SPEED through about 1 us, so the tail moves its 20 mV slowly and the
* switched drain empties into the tail without a step that would reach VREF
XRSS speed_n speed_slow VSS sky130_fd_pr__res_xhigh_po w=0.35 l=800
XCSS speed_slow VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XMT6_1 tail_fast pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT6_2 tail_fast pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT7_1 tail_fast pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMT7_2 tail_fast pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMTS tail speed_slow tail_fast VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference load
* dilutes the pair's coupling of rail steps into VREF, 13 mV instead of 24 mV on the 300 mV step
* at ss, at the cost of slower settling of the reference after the kick
XCV VREF VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* input pair
* well at VDD, since with the well at the tail the lvt pair kept only 0.1 V across it at VREF
* 0.50 V, fs and 70 C; a small gate area, since the gate-to-well capacitance couples rail steps
* into VREF, and L=2 so that the swing of the load nodes does not eat the hysteresis
* each side two 2.5 um units on one centroid, as drawn
XMIA_1 outa SENSE tail VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMIA_2 outa SENSE tail VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMIB_1 outb VREF tail VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.725 as=0.725 pd=5.29 ps=5.29
XMIB_2 outb VREF tail VDD sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2 ad=0.725 as=0.725 pd=5.29 ps=5.29

* hysteresis loads
* lvt at a width of four times the length, so the diode side stays 0.15 V under the pair's
* source at VREF 0.50 V, fs and 70 C
* cross devices are 1.2 times the diodes in width and in source conductance, so the ratio
* holds at any current; the source resistors drop about 80 mV at the trip, which cuts the
* current error from a threshold mismatch about three times against bare weak-inversion loads
* each device two units of half its width, interleaved on one centroid with the other three
XMDA_1 outa outa loada VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMDA_2 outa outa loada VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XRDA loada VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=102.4
XMXA_1 outa outb crossa VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XMXA_2 outa outb crossa VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XRXA crossa VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=85.33
XMDB_1 outb outb loadb VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XMDB_2 outb outb loadb VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XRDB loadb VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=102.4
XMXB_1 outb outa crossb VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XMXB_2 outb outa crossb VSS sky130_fd_pr__nfet_01v8_lvt W=2.4 L=1 ad=0.696 as=0.696 pd=5.09 ps=5.09
XRXB crossb VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=85.33

* second stage, slow half
* scaled copies of the diode loads, an eighth of the width over length on eight times the
* resistor, so the stage follows the first-stage current and starves with it
XMSA mirror outa sensea VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSA sensea VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=819.2
XMSB mirror outb senseb VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRSB senseb VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=819.2
* twice the load copy, so it wins from the flip point on
XMO OUT outa drive VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRO drive VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=409.6

* second stage, fast half
* SPEED switches these copies at their drains, on short gates that add little to the load nodes
* the load copies carry half the diode current and the driver twice it, so OUT starts to fall
* while the latch is still folding, at about 0.4 of the far side's current
XMSAF sensea_fast outa sensea_fast_source VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSAF sensea_fast_source VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=204.8
XMSBF senseb_fast outb senseb_fast_source VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSBF senseb_fast_source VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=204.8
XMOF drive_fast outa drive_fast_source VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XROF drive_fast_source VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=51.2
XMWA mirror SPEED sensea_fast VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWB mirror SPEED senseb_fast VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWO OUT SPEED drive_fast VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage load
XMLD mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLO load mirror VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLS OUT ready_n load VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output clamp
* lvt so the force-low path conducts from a 0.8 V rail
XMF OUT ready_n VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lizbrow_comparator
