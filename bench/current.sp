lizbrow supply current at code 0
.include circuit/lizbrow.spice

Vrail rail 0 PWL(0 0 10u {vdd})
Rfeed rail vdd 1

* pins from kit inverters, code 0
Vselect select 0 0
Bspeed speed_bar 0 V = v(vdd) * v(select)
Xspeed_driver speed_bar 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1
Xtrim4_driver vdd 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xtrim3_driver vdd 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xtrim2_driver vdd 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xtrim1_driver vdd 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xtrim0_driver vdd 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1

Xdut vdd 0 speed trim4 trim3 trim2 trim1 trim0 reset_n lizbrow

* output load
Xload reset_n 0 0 vdd vdd reset_buffered sky130_fd_sc_hd__buf_1
Xload_cap reset_n 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

.save i(Vrail) v(vdd) v(reset_n) v(xdut.sense) v(xdut.vref)
.options klu
.control
set num_threads=1
* res_xhigh_po can settle far outside the rails, so such a run prints no figure
* uic: the rail starts at 0 V, where the operating point can land on a false root far outside
* the rails (doc/failures.rst, operating point at a dead rail)
tran 0.1u 500u 0 0.5u uic
meas tran idd_fast avg i(Vrail) from=400u to=500u
meas tran sense_fast find v(xdut.sense) at=500u
meas tran rail_fast find v(vdd) at=500u
meas tran reset_fast find v(reset_n) at=500u
let idd_fast_ua = -idd_fast * 1e6
print reset_fast sense_fast
if (sense_fast > 0) & (sense_fast < rail_fast)
  print idd_fast_ua
else
  echo "SENSE lies outside the rails: no figure"
end

alter Vselect dc=1
tran 0.1u 500u 0 0.5u uic
meas tran idd_slow avg i(Vrail) from=400u to=500u
meas tran sense_slow find v(xdut.sense) at=500u
meas tran rail_slow find v(vdd) at=500u
meas tran reset_slow find v(reset_n) at=500u
let idd_slow_ua = -idd_slow * 1e6
print reset_slow sense_slow
if (sense_slow > 0) & (sense_slow < rail_slow)
  print idd_slow_ua
else
  echo "SENSE lies outside the rails: no figure"
end
.endc
.end
