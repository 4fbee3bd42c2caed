* lizbrow start-up and ready

.subckt lizbrow_startup VDD VSS PBIAS NBIAS READY SETTLE

* kick
* gate on detect, so the kick is on while detect is low and at zero VSG once the core current is sensed
* 3 uA at ss and 1.71 V for a fast start, 7 uA at ff and 1.98 V is safe because the core loop has a single live point
XMP5 NBIAS detect VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core current level
* two mirror units against the off-state leakage of an lvt nmos, a level far below the live current at every corner
XMP6_0 detect PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP6_1 detect PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN5 detect VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* holds detect low against the kick gate coupling while the rail rises
XMN6 VSS detect VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* settle comparison
* one mirror unit is a quarter of the MP3 current, two settle units are a third of the MP4 current
* charging goes low once MP4 carries more than three quarters of the MP3 current, the rest still charging VREF
XMP9 charging PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN9_0 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN9_1 charging SETTLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* starts charging at the rail, so ready cannot rise before the comparison has a current
XMP10 VDD charging VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready logic
* long channels limit the crossover current while detect and charging move slowly
XMN7 core_low detect VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 core_low detect VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP11 nor_stack core_low VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP12 READY charging nor_stack VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN11 READY core_low VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN12 READY charging VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lizbrow_startup
