lizbrow model on a slow triangle of the rail at code 16, both speeds

.include model_card.params

* 1.70 V down to 1.60 V and back at 0.1 mV/us
Vrail vdd 0 PWL(0 1.70 0.1m 1.70 1.1m 1.60 1.2m 1.60 2.2m 1.70)
Vhigh high 0 1.8

Nfast vdd 0 high high 0 0 0 0 reset_fast lizbrow_test
Nslow vdd 0 0 high 0 0 0 0 reset_slow lizbrow_test
Cfast reset_fast 0 100f
Cslow reset_slow 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.2m 0 1u
wrdata model_triangle.tbl v(vdd) v(reset_fast) v(reset_slow)
.endc
.end
