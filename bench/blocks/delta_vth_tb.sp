* lizbrow_delta_vth alone, fed from a bench PBIAS

Vsupply vdd 0 dc {vdd}
Xreference vdd 0 pbias vref settle lizbrow_delta_vth

* bench PBIAS: one MP2-sized diode carrying the 3.2 nA core unit current of tt at 27 C
Xdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Ibias pbias 0 3.2n

* top-level VREF wire and comparator gate
Cwire_vref vref 0 40f

.control
option num_threads = 1
save v(vdd) v(pbias) v(vref) v(settle)
tran 1u 500u 0 2u
meas tran vref_end find v(vref) at=500u
meas tran vref_400 find v(vref) at=400u
meas tran settle_end find v(settle) at=500u
meas tran pbias_end find v(pbias) at=500u
let vref_drift_mv = (vref_end - vref_400) * 1e3
echo "vref_v = $&vref_end"
echo "vref_drift_mv = $&vref_drift_mv"
echo "settle_v = $&settle_end"
echo "pbias_v = $&pbias_end"
.endc
.end
