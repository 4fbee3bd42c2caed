* lizbrow reference tracking a falling rail and rail steps

.include /tmp/lizbrow_headers/ss_000C_1v71.spice
.include ../../circuit/lizbrow_self_bias.spice
.include ../../circuit/lizbrow_delta_vth.spice
.include ../../circuit/lizbrow_startup.spice

* the dc value serves the line sweep, the pwl the fall and the steps
.param t1=160u t2=510u v2=1.45 t3=520u t4=530u
vsup sup 0 DC 1.8 PWL(0 0 10u 1.8 {t1} 1.8 {t2} {v2} {t3} {v2} {t4} 1.8)
rsup sup vdd 1
xbias vdd 0 pbias nbias lizbrow_self_bias
xdelta vdd 0 pbias vref settle lizbrow_delta_vth
xstart vdd 0 pbias nbias ready settle lizbrow_startup

* loads, with the top-level wire on pbias
cwire vref 0 50f
cgate vref 0 20f
cwire_pbias pbias 0 10f
xload 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

.nodeset v(nbias)=0.3 v(xbias.middle)=0.13 v(vref)=0.62

.control
save v(vref) v(vdd)

* dc line, 1.45 to 1.8 V in 50 mV steps
dc vsup 1.45 1.8 0.05
let line = v(vref)

* 1 mV/us fall from 1.8 V to 1.45 V after a 150 us hold
tran 0.2u 510u 0 0.5u
let ramp_error_min_mv = 1000
let ramp_error_max_mv = -1000
let index = 0
while index lt 7
  let sample = 510u - index*50u
  meas tran vnow find v(vref) at=$&sample
  let error = (vnow - dc1.line[index])*1e3
  if error lt ramp_error_min_mv
    let ramp_error_min_mv = error
  end
  if error gt ramp_error_max_mv
    let ramp_error_max_mv = error
  end
  let index = index + 1
end
echo "ramp_error_min_mv = $&ramp_error_min_mv"
echo "ramp_error_max_mv = $&ramp_error_max_mv"

* 1.8 to 1.5 V step with 10 ns edges and back, 2 us windows after each edge
alterparam t1=200u
alterparam t2=200.01u
alterparam v2=1.5
alterparam t3=260u
alterparam t4=260.01u
reset
tran 10n 300u 0 20n
meas tran down_low min v(vref) from=200u to=202u
meas tran down_high max v(vref) from=200u to=202u
meas tran up_low min v(vref) from=260u to=262u
meas tran up_high max v(vref) from=260u to=262u
let step_down_min_mv = (down_low - dc1.line[1])*1e3
let step_down_max_mv = (down_high - dc1.line[1])*1e3
let step_up_min_mv = (up_low - dc1.line[7])*1e3
let step_up_max_mv = (up_high - dc1.line[7])*1e3
echo "step_down_min_mv = $&step_down_min_mv"
echo "step_down_max_mv = $&step_down_max_mv"
echo "step_up_min_mv = $&step_up_min_mv"
echo "step_up_max_mv = $&step_up_max_mv"
.endc
.end
