lizbrow model at 77 C, with a flat reference and with one that rises 0.1 mV/K

.include model_card.params
.temp 77

Vrail vdd 0 PWL(0 1.75 0.1m 1.75 2.1m 1.55)
Vhigh high 0 1.8

Nflat vdd 0 high high 0 0 0 0 reset_flat lizbrow_test
Nwarm vdd 0 high high 0 0 0 0 reset_warm lizbrow_warm
Cflat reset_flat 0 100f
Cwarm reset_warm 0 100f

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.1m 0 1u
wrdata model_temperature.tbl v(vdd) v(reset_flat) v(reset_warm)
.endc
.end
