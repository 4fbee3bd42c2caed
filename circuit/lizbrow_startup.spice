* lizbrow start-up and ready

.subckt lizbrow_startup VDD VSS PBIAS VREF READY SETTLE

* kick
* the long channel holds the kick to about 6 uA at a 1.98 V rail. An L=1 kick took 17 uA, drove the
* core units into strong inversion where MN20 no longer outpulls MP20, and the veto then held it on.
XMN16 PBIAS armed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref level
* one core unit against a standard nfet on VREF. At fs 70 C the live VREF is only 0.50 V and the
* unit 15 nA, so MN20 is W=2 to pull about five times what MP20 and MP21 carry there.
XMP20 dead PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* off-state leakage decides the node when the core carries no current at all
* L=1 keeps it to 3 nA at fs 70 C, where an L=0.5 device leaked 69 nA and read the live core as dead
XMP21 dead VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN20 dead VREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref charging, mp4 under 0.19 of mp3
* two core units against sixteen settle units, so one unit's mismatch weighs less and the trip
* stays 4 sigma from the settled ratio over seeds at ss 0 C
XMP9_0 charging PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9_1 charging PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN9_0 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_1 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_2 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_3 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_4 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_5 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_6 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_7 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_8 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_9 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_10 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_11 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_12 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_13 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_14 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_15 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core lost, mp4 over 10.5 times mp3
* the trip reads near 5 with the mismatch models at ss and tt, since the settle unit's drain sits
* at the rail here and at 0.3 V in MN4
XMP10_0 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10_1 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10_2 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10_3 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10_4 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10_5 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP10_6 holding PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN10 holding SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP11 falling holding VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11 falling holding VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* proof
* one core unit sets proven only while no check vetoes, so the kick ends once VREF is proven
XMP30 proven PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN30 proven dead VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN31 proven charging VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN32 proven falling VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* in a dip MP30 conducts backwards and leaves proven near the dipped rail, where it stays after the
* rail returns because its only pull-up is the core unit. The capacitor keeps the reader's gate from
* coupling it back up with the rail edge.
XC30 proven VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* ready and armed
* lvt pull-up against two long nfets puts the trip near 1 V at a 1.55 V rail, well above a proven
* node left at a 0.7 V dip
XMP15 armed proven VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN15_0 armed proven reader VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN15_1 reader proven VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP17 READY armed VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN17 READY armed VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lizbrow_startup
