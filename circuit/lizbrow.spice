* lizbrow power-on reset and brown-out monitor

.subckt lizbrow VDD VSS SPEED TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RESET_N

* reference
xstartup VDD VSS PBIAS VREF READY SETTLE lizbrow_startup
xbias VDD VSS PBIAS NBIAS lizbrow_self_bias
xreference VDD VSS PBIAS VREF SETTLE lizbrow_delta_vth

* sense path
xdivider VDD VSS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SENSE lizbrow_divider
xcomparator VDD VSS VREF SENSE SPEED READY OUT lizbrow_comparator
xschmitt VDD VSS OUT RESET_N lizbrow_schmitt

* wire estimates
* the kit has no wire capacitance device that loads in ngspice, so these are plain capacitors
cwire_vref VREF VSS 40f
cwire_sense SENSE VSS 30f
cwire_nbias NBIAS VSS 10f
* PBIAS is routed beside a VDD shield, so its wire load returns to VDD
cwire_pbias PBIAS VDD 10f
cwire_ready READY VSS 15f
cwire_out OUT VSS 10f
cwire_reset RESET_N VSS 20f

.ends lizbrow
