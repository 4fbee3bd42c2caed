* lizbrow Schmitt stage testbench

.param ramp=10u pull=1 rail=1.8 tfall=1

* supply ramp from 0 V, held at the top
vsupply supply 0 pwl(0 0 {ramp} {rail} {tfall} {rail})
rsupply supply vdd 1

* input left to a 10 Mohm pull, to the rail or to VSS
rup in vdd {pull > 0.5 ? 10meg : 1e15}
rdown in 0 {pull > 0.5 ? 1e15 : 10meg}
xschmitt vdd 0 in reset_n lizbrow_schmitt
xbuffer reset_n 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1
xload buffered 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* second copy driven with 10 ns edges for the delay
vstep step 0 pwl(0 0 5u 0 5.01u {rail} 10u {rail} 10.01u 0)
xschmitt_step vdd 0 step reset_step lizbrow_schmitt
xbuffer_step reset_step 0 0 vdd vdd buffered_step sky130_fd_sc_hd__buf_1
xload_step buffered_step 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

.save v(vdd) v(in) v(reset_n) v(step) v(reset_step)

.options klu
.control
set num_threads=1
* highest RESET_N as a share of the rail from 0.8 V up, for each pull and ramp
foreach pull 1 0
  foreach ramp 10u 1m
    alterparam pull = $pull
    alterparam ramp = $ramp
    alterparam tfall = 2m
    reset
    let stop = $ramp * 1.2
    let step = $ramp / 2000
    tran $&step $&stop 0 $&step
    let share = 100*v(reset_n)/v(vdd)
    meas tran t08 when v(vdd)=0.8 rise=1
    meas tran share_max max share from=$&t08 to=$&stop
    meas tran share_08 find share at=$&t08
    if $pull = 1
      set label = pull_high
    else
      set label = pull_low
    end
    if $ramp = 10u
      set label = {$label}_10us
    else
      set label = {$label}_1ms
    end
    echo "{$label}_reset_max_pct = $&share_max"
    echo "{$label}_reset_at_0v8_pct = $&share_08"
  end
end

* output delay for 10 ns input edges on a 1.5 V rail
alterparam pull = 0
alterparam rail = 1.5
alterparam ramp = 1u
alterparam tfall = 20u
reset
tran 1n 12u 0 1n
let crossing = v(reset_step) - 0.75
meas tran t_rise when crossing=0 rise=1
meas tran t_fall when crossing=0 fall=1
let delay_rise = 1e6*(t_rise - 5.005u)
let delay_fall = 1e6*(t_fall - 10.005u)
echo "delay_rise_us = $&delay_rise"
echo "delay_fall_us = $&delay_fall"
.endc
.end
