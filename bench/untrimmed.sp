lizbrow falling threshold at code 16
.include circuit/lizbrow.spice

Vrail rail 0 PWL(0 0 10u 1.8 160u 1.8 168u 1.72 218u 1.72 1498u 1.40)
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

.save v(vdd) v(reset_n) v(xdut.sense)
.options klu
.control
set num_threads=1
* 0.25 mV/us from 1.72 V, SPEED high
* uic: the rail starts at 0 V, where the operating point can land on a false root far outside
* the rails (doc/failures.rst, operating point at a dead rail)
tran 0.25u 1498u 0 1u uic
let margin = v(reset_n) - 0.5 * v(vdd)
meas tran released find v(reset_n) at=217u
meas tran vfall_v find v(vdd) when margin=0 fall=1 from=218u
meas tran sense_low min v(xdut.sense)
meas tran sense_high max v(xdut.sense)
print released sense_low sense_high
if (released > 1.6) & (sense_low > -0.05) & (sense_high < 1.85)
  print vfall_v
else
  echo "RESET_N was not released at 1.72 V, or SENSE left the rails: no figure"
end
.endc
.end
