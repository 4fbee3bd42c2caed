* lizbrow_self_bias alone after a current kick

Vsupply vdd 0 dc {vdd}
Xbias vdd 0 pbias nbias lizbrow_self_bias

* top-level PBIAS wire, returned to the VDD shield
Cwire_pbias pbias vdd 10f

* kick of 200 nA into NBIAS from 5 to 15 us, the forced start of bench/startup.sp
Ikick 0 nbias pulse(0 200n 5u 100n 100n 10u 1)

.control
option num_threads = 1
save i(vsupply) v(vdd) v(pbias) v(nbias) v(xbias.middle) v(xbias.divider_top)
tran 0.1u 300u 0 0.2u

meas tran idd_avg avg i(vsupply) from=250u to=300u
meas tran idd_200 avg i(vsupply) from=190u to=200u
meas tran vdd_end find v(vdd) at=300u
meas tran pbias_end find v(pbias) at=300u
meas tran nbias_end find v(nbias) at=300u
meas tran middle_end find v(xbias.middle) at=300u
meas tran top_end find v(xbias.divider_top) at=300u

* the mirror units carry the whole supply current, MP2 and the four MP1 units
let unit_na = -idd_avg / 5 * 1e9
let drift_pct = 100 * (idd_200 - idd_avg) / idd_avg
let vsg_pbias_v = vdd_end - pbias_end
let middle_mv = middle_end * 1e3
let top_mv = top_end * 1e3
echo "unit_na = $&unit_na"
echo "drift_pct = $&drift_pct"
echo "vsg_pbias_v = $&vsg_pbias_v"
echo "nbias_v = $&nbias_end"
echo "middle_mv = $&middle_mv"
echo "top_mv = $&top_mv"
.endc
.end
