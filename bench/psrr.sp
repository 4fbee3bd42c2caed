lizbrow reference supply rejection
.include circuit/lizbrow.spice

Vrail rail 0 dc {vdd} ac 1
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

.control
set num_threads=1
op
let vref_v = v(xdut.vref)
let ready_v = v(xdut.ready)
print vref_v ready_v v(xdut.sense)
ac dec 10 10 1k
meas ac gain find vdb(xdut.vref) at=100
let rejection_db = -gain
* a dead reference gives a false rejection, so only a live one prints the figure
if (op1.vref_v > 0.5) & (op1.vref_v < 0.9) & (op1.ready_v > 1.2)
  print rejection_db
else
  echo "the operating point is not the live one: no figure"
end
.endc
.end
