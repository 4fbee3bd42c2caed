* lizbrow start-up and ready

.subckt lizbrow_startup VDD VSS PBIAS NBIAS READY SETTLE

* kick
* pulls PBIAS down while core_low is high, so the mirrors start at a current above the live one and settle from above
* a kick into NBIAS would leave the MN2 cascode off and its drain node high, which starves the loop for 100 us at ss 0 C
XMN16 PBIAS core_low VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core current level
* two mirror units against the off-state leakage of an lvt nmos, a level far below the live current at every corner
XMP6_0 detect PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6_1 detect PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5 detect VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds detect low against coupling while the rail rises
XMN6 VSS detect VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 core_low detect VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 core_low detect VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rail level
* rail_ok stays at the rail while VDD exceeds a pfet threshold over an nfet diode, about 1.0 V at ss 0 C, 1.15 V at tt and 1.35 V at ff 70 C
XMP13 level PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN13 level level VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP14 rail_ok level VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* a quarter of the MN1 current discharges the small rail_ok node within about 1 us at tt
XMN14 rail_ok NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* settle comparison
* two mirror units are half the MP3 current, four settle units are two thirds of the MP4 current
* charging goes low once MP4 carries more than three quarters of the MP3 current, the rest still charging VREF
XMP9_0 charging PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP9_1 charging PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN9_0 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_1 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_2 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_3 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starts charging at the rail, so ready cannot rise before the comparison has a current
XMP10 VDD charging VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* forces charging high while the rail is low, because both comparison currents can vanish in a dip and leave it floating
XMP15 charging rail_ok VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready logic
* long channels limit the crossover current while detect and charging move slowly
XMP11 nor_stack core_low VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP12 READY charging nor_stack VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11 READY core_low VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 READY charging VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lizbrow_startup
