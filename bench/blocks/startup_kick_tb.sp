* lizbrow_startup alone with a dead core, kick current into PBIAS

* a dead core leaves PBIAS at the rail and VREF and SETTLE at ground
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vkick vdd pbias 0
Vref vref 0 0
Vsettle settle 0 0
Xstart vdd 0 pbias vref ready settle lizbrow_startup

* READY drives the output stage's gate
Cload ready 0 5f

.control
option num_threads = 1
save v(vdd) v(ready) v(xstart.armed) v(xstart.dead) v(xstart.proven) i(vkick)
tran 0.1u 100u 0 0.2u
meas tran kick_avg avg i(vkick) from=80u to=100u
meas tran armed_end find v(xstart.armed) at=100u
meas tran dead_end find v(xstart.dead) at=100u
meas tran proven_end find v(xstart.proven) at=100u
meas tran ready_end find v(ready) at=100u
let kick_ua = kick_avg * 1e6
echo "kick_ua = $&kick_ua"
echo "armed_v = $&armed_end"
echo "dead_v = $&dead_end"
echo "proven_v = $&proven_end"
echo "ready_v = $&ready_end"
.endc
.end
