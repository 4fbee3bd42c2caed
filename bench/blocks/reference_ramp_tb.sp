* lizbrow reference tracking rail steps and slow rail ramps


* power-up and 290 us to settle at ss 0 C, steps of 10 ns and 1 us edges both ways, then a 1 mV/us fall from 1.8 to 1.45 V and the rise back
vsup sup 0 DC 1.8 PWL(0 0 10u 1.8 300u 1.8 300.01u 1.5 400u 1.5 400.01u 1.8 500u 1.8 501u 1.5 600u 1.5 601u 1.8 700u 1.8 1050u 1.45 1400u 1.8 1450u 1.8)
rsup sup vdd 1
xbias vdd 0 pbias nbias lizbrow_self_bias
xdelta vdd 0 pbias vref settle lizbrow_delta_vth
xstart vdd 0 pbias vref ready settle lizbrow_startup

* loads
cwire vref 0 50f
cgate vref 0 20f
* the PBIAS route is shielded by VDD, so its wire capacitance goes to VDD
cwire_pbias pbias vdd 10f
xload 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(nbias)=0.27 v(xbias.middle)=0.12 v(vref)=0.6

.options klu
.control
set num_threads=1
save v(vref) v(vdd)

* dc line, fitted by a quadratic through 1.45, 1.625 and 1.8 V
dc vsup 1.45 1.8 0.025
let line = v(vref)
let x = v(vdd)
let y0 = line[0]
let y1 = line[7]
let y2 = line[14]
let x0 = x[0]
let x1 = x[7]
let x2 = x[14]
tran 20n 1450u 0 50n
let rail = v(vdd)
let fit = dc1.y0*(rail - dc1.x1)*(rail - dc1.x2)/((dc1.x0 - dc1.x1)*(dc1.x0 - dc1.x2)) + dc1.y1*(rail - dc1.x0)*(rail - dc1.x2)/((dc1.x1 - dc1.x0)*(dc1.x1 - dc1.x2)) + dc1.y2*(rail - dc1.x0)*(rail - dc1.x1)/((dc1.x2 - dc1.x0)*(dc1.x2 - dc1.x1))
let error = (v(vref) - fit)*1e3
let vref_top_v = dc1.y2

* every time after each event, until the next one
meas tran step_fast_down_min min error from=300u to=400u
meas tran step_fast_down_max max error from=300u to=400u
meas tran step_fast_up_min min error from=400u to=500u
meas tran step_fast_up_max max error from=400u to=500u
meas tran step_slow_down_min min error from=500u to=600u
meas tran step_slow_down_max max error from=500u to=600u
meas tran step_slow_up_min min error from=600u to=700u
meas tran step_slow_up_max max error from=600u to=700u
meas tran ramp_down_min min error from=700u to=1050u
meas tran ramp_down_max max error from=700u to=1050u
meas tran ramp_up_min min error from=1050u to=1450u
meas tran ramp_up_max max error from=1050u to=1450u
echo "vref_top_v = $&vref_top_v"
echo "step_fast_down_min_mv = $&step_fast_down_min"
echo "step_fast_down_max_mv = $&step_fast_down_max"
echo "step_fast_up_min_mv = $&step_fast_up_min"
echo "step_fast_up_max_mv = $&step_fast_up_max"
echo "step_slow_down_min_mv = $&step_slow_down_min"
echo "step_slow_down_max_mv = $&step_slow_down_max"
echo "step_slow_up_min_mv = $&step_slow_up_min"
echo "step_slow_up_max_mv = $&step_slow_up_max"
echo "ramp_down_min_mv = $&ramp_down_min"
echo "ramp_down_max_mv = $&ramp_down_max"
echo "ramp_up_min_mv = $&ramp_up_min"
echo "ramp_up_max_mv = $&ramp_up_max"
.endc
.end
