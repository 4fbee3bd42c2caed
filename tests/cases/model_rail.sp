lizbrow model on a rail from 0 V to 2.5 V, beyond the 1.98 V of the specification

.include model_card.params

* one rail source for each instance, so that each supply current is read alone
Vrail vdd 0 PWL(0 0 100u 2.5 200u 2.5)
Vlow vdd_low 0 PWL(0 0 100u 2.5 200u 2.5)

Nmonitor vdd 0 vdd vdd 0 0 0 0 reset_n lizbrow_test
Nlow vdd_low 0 vdd_low vdd_low 0 0 0 0 reset_low lizbrow_low
Cmonitor reset_n 0 100f
Clow reset_low 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 200u 0 0.1u uic
let supply = -i(vrail)
wrdata model_rail.tbl v(vdd) v(reset_n) v(reset_low) supply
.endc
.end
