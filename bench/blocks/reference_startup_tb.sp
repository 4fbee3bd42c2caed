* lizbrow reference start-up on 10 us and 1 ms ramps, a stop at 1.55 V and a rail collapse


.param tramp=10u vfinal={vdd} tdrop=1

* the dc value is the forced start, the pwl is the power-up
vsup sup 0 DC {vfinal} PWL(0 0 {tramp} {vfinal} {tdrop} {vfinal} {tdrop+1u} 0 {tdrop+21u} 0 {tdrop+31u} {vfinal})
rsup sup vdd 1
xbias vdd 0 pbias nbias lizbrow_self_bias
xdelta vdd 0 pbias vref settle lizbrow_delta_vth
xstart vdd 0 pbias vref ready settle lizbrow_startup

* loads
cwire vref 0 50f
cgate vref 0 20f
* the PBIAS route is shielded by VDD, so its wire capacitance goes to VDD
cwire_pbias pbias vdd 10f
xload 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(nbias)=0.27 v(xbias.middle)=0.12 v(vref)=0.6

.options klu
.control
set num_threads=1
save v(vdd) v(vref) v(ready) v(xstart.armed)

* 10 us ramp
op
set vref_final = "$&v(vref)"
tran 20n 260u 0 100n uic
let kick_gate = v(xstart.armed)
let ready_half = v(ready) - 0.5*v(vdd)
let kick_off_us = 0
if vecmax(kick_gate) gt 0.25
  meas tran kick_last when kick_gate=0.25 fall=last
  let kick_off_us = kick_last*1e6
end
let ready_us = -1
if vecmax(ready_half) gt 0
  meas tran ready_last when ready_half=0 rise=last
  let ready_us = ready_last*1e6
end
meas tran v10 find v(vref) at=20u
meas tran v20 find v(vref) at=30u
meas tran v58 find v(vref) at=68u
meas tran v200 find v(vref) at=210u
let vref_error_mv_10us = (v10 - $vref_final)*1e3
let vref_error_mv_20us = (v20 - $vref_final)*1e3
let vref_error_mv_58us = (v58 - $vref_final)*1e3
let error_mv = (v200 - $vref_final)*1e3
echo "vref_final_v = $vref_final"
echo "kick_off_us = $&kick_off_us"
echo "ready_us = $&ready_us"
echo "vref_error_mv_10us = $&vref_error_mv_10us"
echo "vref_error_mv_20us = $&vref_error_mv_20us"
echo "vref_error_mv_58us = $&vref_error_mv_58us"
echo "error_mv = $&error_mv"

* 1 ms ramp
alterparam tramp=1m
reset
op
set vref_final = "$&v(vref)"
tran 200n 1.21m 0 200n uic
let kick_gate = v(xstart.armed)
let ready_half = v(ready) - 0.5*v(vdd)
let kick_off_us = 0
if vecmax(kick_gate) gt 0.25
  meas tran kick_last when kick_gate=0.25 fall=last
  let kick_off_us = kick_last*1e6
end
let ready_us = -1
if vecmax(ready_half) gt 0
  meas tran ready_last when ready_half=0 rise=last
  let ready_us = ready_last*1e6
end
meas tran v10 find v(vref) at=1.01m
meas tran v20 find v(vref) at=1.02m
meas tran v58 find v(vref) at=1.058m
meas tran v200 find v(vref) at=1.2m
let vref_error_mv_10us = (v10 - $vref_final)*1e3
let vref_error_mv_20us = (v20 - $vref_final)*1e3
let vref_error_mv_58us = (v58 - $vref_final)*1e3
let error_mv = (v200 - $vref_final)*1e3
echo "slow_kick_off_us = $&kick_off_us"
echo "slow_ready_us = $&ready_us"
echo "slow_vref_error_mv_10us = $&vref_error_mv_10us"
echo "slow_vref_error_mv_20us = $&vref_error_mv_20us"
echo "slow_vref_error_mv_58us = $&vref_error_mv_58us"
echo "slow_error_mv = $&error_mv"

* rail stops at 1.55 V
* ready is early if it rises while VREF is more than 5 mV below its final value, since an overshoot holds reset longer
alterparam tramp=10u
alterparam vfinal=1.55
reset
op
set vref_final = "$&v(vref)"
tran 20n 160u 0 100n uic
let ready_half = v(ready) - 0.5*v(vdd)
let ready_us = -1
let ready_early = 0
let vref_at_ready_mv = 0
if vecmax(ready_half) gt 0
  meas tran ready_first when ready_half=0 rise=1
  meas tran vref_ready find v(vref) when ready_half=0 rise=1
  let ready_us = ready_first*1e6
  let vref_at_ready_mv = (vref_ready - $vref_final)*1e3
  let ready_early = vref_at_ready_mv lt -5
end
* worst shortfall while ready is high and the rail is near the trip point
let near_trip = (ready_half gt 0) and (v(vdd) gt 1.45)
let shortfall = near_trip*(v(vref) - $vref_final)*1e3 + (1 - near_trip)*1000
let stop_worst_mv = vecmin(shortfall)
meas tran v150 find v(vref) at=150u
let stop_error_mv = (v150 - $vref_final)*1e3
echo "stop_ready_us = $&ready_us"
echo "stop_vref_at_ready_mv = $&vref_at_ready_mv"
echo "stop_ready_early = $&ready_early"
echo "stop_worst_mv = $&stop_worst_mv"
echo "stop_error_mv_140us = $&stop_error_mv"

* rail collapse for 20 us after a normal start
alterparam vfinal={vdd}
alterparam tdrop=300u
reset
op
set vref_final = "$&v(vref)"
tran 20n 560u 0 100n uic
meas tran ready_during max v(ready) from=302u to=321u
meas tran vref_during min v(vref) from=302u to=321u
let ready_half = v(ready) - 0.5*v(vdd)
let ready_us = -1
let vref_at_ready_mv = 0
let ready_end = ready_half[length(ready_half) - 1]
if ready_end gt 0
  meas tran ready_back when ready_half=0 rise=last
  let ready_us = ready_back*1e6 - 331
  meas tran vref_ready find v(vref) when ready_half=0 rise=last
  let vref_at_ready_mv = (vref_ready - $vref_final)*1e3
end
meas tran v58 find v(vref) at=389u
meas tran v200 find v(vref) at=531u
let collapse_error_mv_58us = (v58 - $vref_final)*1e3
let collapse_error_mv = (v200 - $vref_final)*1e3
echo "collapse_ready_max_v = $&ready_during"
echo "collapse_vref_min_v = $&vref_during"
echo "collapse_ready_us = $&ready_us"
echo "collapse_vref_at_ready_mv = $&vref_at_ready_mv"
echo "collapse_error_mv_58us = $&collapse_error_mv_58us"
echo "collapse_error_mv = $&collapse_error_mv"
.endc
.end
