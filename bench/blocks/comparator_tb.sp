* lizbrow comparator and Schmitt stage testbench

.param rail={vdd} speed_high=1 ready_high=1
.param vref0=0.59 ratio=0.4333
* each case sets the rail and the Thevenin voltage of SENSE less VREF as piecewise-linear points
.param t1=1u t2=2u t3=3u t4=4u t5=5u
.param r0={rail} r1={rail} r2={rail} r3={rail} r4={rail} r5={rail}
.param s0=0.1 s1=0.1 s2=0.1 s3=0.1 s4=0.1 s5=0.1

* supply
vsupply supply 0 pwl(0 {r0} {t1} {r1} {t2} {r2} {t3} {r3} {t4} {r4} {t5} {r5})
rsupply supply vdd 1
vcomparator vdd vdd_comparator 0

* reference input, high impedance
vreference reference 0 {vref0}
rreference reference vref 1meg
cvref vref 0 50f

* sense input, a compensated divider with a 2.95 Mohm Thevenin resistance
vtop top 0 pwl(0 {(vref0+s0)/ratio} {t1} {(vref0+s1)/ratio} {t2} {(vref0+s2)/ratio} {t3} {(vref0+s3)/ratio} {t4} {(vref0+s4)/ratio} {t5} {(vref0+s5)/ratio})
rtop top sense 6.8meg
rbottom sense 0 5.2meg
ctop top sense 0.38p
cbottom sense 0 0.5p

* logic inputs from kit inverters
vspeed speed_in 0 {(1-speed_high)*rail}
xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1
vready ready_in 0 {(1-ready_high)*rail}
xready ready_in 0 0 vdd vdd ready sky130_fd_sc_hd__inv_1

* device under test
xcomparator vdd_comparator 0 vref sense speed ready out lizbrow_comparator
xschmitt vdd 0 out reset_n lizbrow_schmitt

* RESET_N load
xbuffer reset_n 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1
xload buffered 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7

.save v(vdd) v(sense) v(vref) v(out) v(reset_n) i(vcomparator) v(xcomparator.tail)
.save @m.xcomparator.xmia_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcomparator.xmia_2.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xcomparator.xmib_1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcomparator.xmib_2.msky130_fd_pr__pfet_01v8_lvt[id]

.options klu
.control
set num_threads=1
* hysteresis and offset from a triangle of +/-30 mV about VREF, then supply current at the top
* reads run at 0.25 mV/us fast and 0.01 mV/us slow, a quarter of the usual rate, because the fold of the hysteresis latch is slow near its trip point
foreach speed 1 0
  if $speed = 1
    let ramp = 240u
    let hold = 20u
  else
    let ramp = 6000u
    let hold = 100u
  end
  let tA = 20u
  let tB = tA + ramp
  let tC = tB + hold
  let tD = tC + ramp
  alterparam speed_high = $speed
  alterparam t1 = $&tA
  alterparam t2 = $&tB
  alterparam t3 = $&tC
  alterparam t4 = $&tD
  let tE = tD + 10u
  alterparam t5 = $&tE
  alterparam s0 = -0.03
  alterparam s1 = -0.03
  alterparam s2 = 0.03
  alterparam s3 = 0.03
  alterparam s4 = -0.03
  alterparam s5 = -0.03
  reset
  let stop = tD + 10u
  let step = ramp/2000
  tran $&step $&stop 0 $&step
  let difference = v(sense) - v(vref)
  let crossing = v(reset_n) - 0.5*v(vdd)
  meas tran rise_v find difference when crossing=0 rise=1
  meas tran fall_v find difference when crossing=0 fall=1
  let tmeasure = tC - 5u
  let tstart = tB + hold/2
  meas tran idd_a avg i(vcomparator) from=$&tstart to=$&tmeasure
  let hyst = 1000*(rise_v - fall_v)
  let offset = 1000*(rise_v + fall_v)/2
  let hyst_rail = hyst/0.36
  let idd = 1e6*idd_a
  if $speed = 1
    echo "hyst_fast_mv = $&hyst"
    echo "hyst_fast_rail_mv = $&hyst_rail"
    echo "offset_fast_mv = $&offset"
    echo "idd_fast_ua = $&idd"
  else
    echo "hyst_slow_mv = $&hyst"
    echo "hyst_slow_rail_mv = $&hyst_rail"
    echo "offset_slow_mv = $&offset"
    echo "idd_slow_ua = $&idd"
  end
end

* delay from the 108 mV step in SENSE that 1.8 to 1.5 V gives at a ratio of 0.36, 10 ns edge
foreach speed 1 0
  if $speed = 1
    let settle = 20u
    let window = 5u
  else
    let settle = 100u
    let window = 60u
  end
  set tsettle = $&settle
  let tB = settle + 10n
  let tC = tB + window
  let tD = tC + 1u
  let tE = tC + 2u
  alterparam speed_high = $speed
  alterparam t1 = $&settle
  alterparam t2 = $&tB
  alterparam t3 = $&tC
  alterparam t4 = $&tD
  alterparam t5 = $&tE
  alterparam s0 = 0.058
  alterparam s1 = 0.058
  alterparam s2 = -0.05
  alterparam s3 = -0.05
  alterparam s4 = -0.05
  alterparam s5 = -0.05
  reset
  let stop = tB + window
  let step = window/5000
  tran $&step $&stop 0 $&step
  let crossing = v(reset_n) - 0.5*v(vdd)
  meas tran tdelay when crossing=0 fall=1
  let delay = 1e6*(tdelay - $tsettle)
  if $speed = 1
    echo "delay_fast_us = $&delay"
  else
    echo "delay_slow_us = $&delay"
  end
end

* tail headroom at a 1.5 V rail, SENSE 50 mV below VREF as at 0.36 of that rail
foreach speed 1 0
  alterparam speed_high = $speed
  alterparam r0 = 1.5
  alterparam r1 = 1.5
  alterparam r2 = 1.5
  alterparam r3 = 1.5
  alterparam r4 = 1.5
  alterparam r5 = 1.5
  alterparam s0 = -0.05
  alterparam s1 = -0.05
  alterparam s2 = -0.05
  alterparam s3 = -0.05
  alterparam s4 = -0.05
  alterparam s5 = -0.05
  reset
  tran 0.2u 150u 0 0.2u
  let vsd_tail = v(vdd) - v(xcomparator.tail)
  let i_tail = @m.xcomparator.xmia_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparator.xmia_2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparator.xmib_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparator.xmib_2.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran vsd avg vsd_tail from=130u to=150u
  meas tran itail avg i_tail from=130u to=150u
  let itail_na = 1e9*itail
  if $speed = 1
    echo "tail_vsd_fast_v = $&vsd"
    echo "tail_current_fast_na = $&itail_na"
  else
    echo "tail_vsd_slow_v = $&vsd"
    echo "tail_current_slow_na = $&itail_na"
  end
end

* rail swept from 1.98 V down to 0.8 V with SENSE 20 mV below VREF
foreach speed 1 0
  alterparam speed_high = $speed
  alterparam rail = 1.98
  alterparam t1 = 50u
  alterparam t2 = 650u
  alterparam t3 = 660u
  alterparam t4 = 670u
  alterparam t5 = 680u
  alterparam r0 = 1.98
  alterparam r1 = 1.98
  alterparam r2 = 0.8
  alterparam r3 = 0.8
  alterparam r4 = 0.8
  alterparam r5 = 0.8
  alterparam s0 = -0.02
  alterparam s1 = -0.02
  alterparam s2 = -0.02
  alterparam s3 = -0.02
  alterparam s4 = -0.02
  alterparam s5 = -0.02
  reset
  tran 0.5u 660u 0 0.5u
  let out_share = 100*v(out)/v(vdd)
  let reset_share = 100*v(reset_n)/v(vdd)
  meas tran out_max max out_share from=50u to=650u
  meas tran reset_max max reset_share from=50u to=650u
  let vsd_tail = v(vdd) - v(xcomparator.tail)
  let i_tail = 1e9*(@m.xcomparator.xmia_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparator.xmia_2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparator.xmib_1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcomparator.xmib_2.msky130_fd_pr__pfet_01v8_lvt[id])
  meas tran vsd15 find vsd_tail when v(vdd)=1.5 fall=1
  meas tran it15 find i_tail when v(vdd)=1.5 fall=1
  meas tran vsd10 find vsd_tail when v(vdd)=1.0 fall=1
  meas tran it10 find i_tail when v(vdd)=1.0 fall=1
  if $speed = 1
    echo "sweep_fast_out_max_pct = $&out_max"
    echo "sweep_fast_reset_max_pct = $&reset_max"
    echo "sweep_fast_tail_vsd_1v5 = $&vsd15"
    echo "sweep_fast_tail_na_1v5 = $&it15"
    echo "sweep_fast_tail_vsd_1v0 = $&vsd10"
    echo "sweep_fast_tail_na_1v0 = $&it10"
  else
    echo "sweep_slow_out_max_pct = $&out_max"
    echo "sweep_slow_reset_max_pct = $&reset_max"
    echo "sweep_slow_tail_vsd_1v5 = $&vsd15"
    echo "sweep_slow_tail_na_1v5 = $&it15"
    echo "sweep_slow_tail_vsd_1v0 = $&vsd10"
    echo "sweep_slow_tail_na_1v0 = $&it10"
  end
end
.endc
.end
