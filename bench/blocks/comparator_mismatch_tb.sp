* lizbrow comparator hysteresis and offset at the rail

.param ratio=0.36 vref0=0.59
.param t1=20u t2=620u t3=640u t4=1240u
.param slow_scale=1

* supply
vsupply vdd 0 {vdd}
vcomparator vdd vdd_comparator 0

* reference input, high impedance
vreference reference 0 {vref0}
rreference reference vref 1meg
cvref vref 0 50f

* sense input, a compensated divider with a 2.95 Mohm Thevenin resistance
* a triangle of 30 mV each side of VREF
vtop top 0 pwl(0 {(vref0-0.03)/0.4333} {t1*slow_scale} {(vref0-0.03)/0.4333} {t2*slow_scale} {(vref0+0.03)/0.4333} {t3*slow_scale} {(vref0+0.03)/0.4333} {t4*slow_scale} {(vref0-0.03)/0.4333})
rtop top sense 6.8meg
rbottom sense 0 5.2meg
ctop top sense 0.38p
cbottom sense 0 0.5p

* logic inputs from kit inverters
vspeed speed_in 0 0
xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1
xready 0 0 0 vdd vdd ready sky130_fd_sc_hd__inv_1

* device under test
xcomparator vdd_comparator 0 vref sense speed ready out lizbrow_comparator
xschmitt vdd 0 out reset_n lizbrow_schmitt
xbuffer reset_n 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1

.save v(vdd) v(sense) v(vref) v(reset_n)

* Gear, since with the trapezoidal rule ss seed 4 rang at the slow-mode fall: VREF, fed through
* 1 Mohm, jumped 0.2 V within one step and RESET_N flipped on alternate steps; a tighter reltol,
* since with Gear alone ss seed 1 stopped on a time step too small
.options klu method=gear reltol=1e-4
.control
set num_threads=1
* reads at 0.1 mV/us with SPEED high and 0.02 mV/us with SPEED low
foreach speed 1 0
  if $speed = 1
    alter vspeed dc=0
    alterparam slow_scale = 1
    let stop = 1250u
  else
    alter vspeed dc=1.8
    alterparam slow_scale = 5
    let stop = 6250u
  end
  reset
  let step = stop/4000
  tran $&step $&stop 0 $&step
  let difference = v(sense) - v(vref)
  let crossing = v(reset_n) - 0.5*v(vdd)
  meas tran rise_v find difference when crossing=0 rise=1
  meas tran fall_v find difference when crossing=0 fall=1
  let hyst = 1000*(rise_v - fall_v)/0.36
  let offset = 1000*(rise_v + fall_v)/2/0.36
  if $speed = 1
    echo "hyst_fast_mv = $&hyst"
    echo "offset_fast_mv = $&offset"
    set hyst_fast = "$&hyst"
  else
    echo "hyst_slow_mv = $&hyst"
    echo "offset_slow_mv = $&offset"
    let hyst_other = $hyst_fast
    let hyst_least = hyst
    let hyst_most = hyst_other
    if hyst_other lt hyst
      let hyst_least = hyst_other
      let hyst_most = hyst
    end
    echo "hyst_min_mv = $&hyst_least"
    echo "hyst_max_mv = $&hyst_most"
  end
end
.endc
.end
