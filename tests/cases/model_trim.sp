lizbrow model, code 16, code 17 and code 16 with TRIM0 at half the rail

.include model_card.params

* falling rail at 0.1 mV/us
Vrail vdd 0 PWL(0 1.75 0.1m 1.75 2.1m 1.55)
Vspeed speed 0 1.8
Vhigh high 0 1.8
Blow half 0 V = 0.5 * v(vdd)

Ncode16 vdd 0 speed high 0 0 0 0 reset16 lizbrow_test
Ncode17 vdd 0 speed high 0 0 0 high reset17 lizbrow_test
Nhalf vdd 0 speed high 0 0 0 half reset_half lizbrow_test
C16 reset16 0 100f
C17 reset17 0 100f
Chalf reset_half 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.1m 0 1u
wrdata model_trim.tbl v(vdd) v(reset16) v(reset17) v(reset_half)
.endc
.end
