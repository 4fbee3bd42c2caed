lizbrow reference start-up against a forced start
.include circuit/lizbrow.spice

.param ramp=10u
Vrail rail 0 PWL(0 0 {ramp} {vdd})
Rfeed rail vdd 1

* pins from kit inverters, code 16, SPEED high
Xspeed_driver 0 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1
Xtrim4_driver 0 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xtrim3_driver vdd 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xtrim2_driver vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xtrim1_driver vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xtrim0_driver vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1

Xdut vdd 0 speed trim4 trim3 trim2 trim1 trim0 reset_n lizbrow

* output load
Xload reset_n 0 0 vdd vdd reset_buffered sky130_fd_sc_hd__buf_1
Xload_cap reset_n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* forced start: 200 nA into NBIAS from 5 to 15 us, in the reference run only
Vforce force 0 0
Bforce vdd xdut.nbias I = v(force) * 200n * ((time > 5u) && (time < 15u))

.save v(vdd) v(xdut.vref) v(xdut.sense) v(reset_n)
.options klu
.control
set num_threads=1
alter Vforce dc=1
* uic: the rail starts at 0 V, where the operating point can land on a false root far outside
* the rails (doc/failures.rst, operating point at a dead rail)
tran 0.1u 210u 0 0.2u uic
meas tran vref_forced find v(xdut.vref) at=210u
print vref_forced

alter Vforce dc=0
tran 0.1u 210u 0 0.2u uic
meas tran vref_fast_ramp find v(xdut.vref) at=210u
meas tran reset_fast_end find v(reset_n) at=210u
meas tran rail_fast_end find v(vdd) at=210u
let reset_fast_pct = 100 * reset_fast_end / rail_fast_end
print reset_fast_pct
let error_fast_mv = abs(vref_fast_ramp - tran1.vref_forced) * 1000

alterparam ramp=1m
reset
tran 1u 1200u 0 2u uic
meas tran vref_slow_ramp find v(xdut.vref) at=1200u
let error_slow_mv = abs(vref_slow_ramp - tran1.vref_forced) * 1000

print tran2.error_fast_mv error_slow_mv
let error_mv = max(tran2.error_fast_mv, error_slow_mv)
print error_mv
.endc
.end
