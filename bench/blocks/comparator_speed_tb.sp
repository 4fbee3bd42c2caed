* lizbrow comparator on the live reference, SPEED changed both ways from both output states

.param ratio=0.4333 park=0.59 start=0.62
.param tpark=300u tband=400u trise=500u tfall=700u tstop=900u

* supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* reference
xbias vdd 0 pbias nbias lizbrow_self_bias
xdelta vdd 0 pbias vref settle lizbrow_delta_vth
xstart vdd 0 pbias vref ready settle lizbrow_startup
cwire vref 0 40f

* sense input, a compensated divider with a 2.95 Mohm Thevenin resistance
* it starts on one side of the band and parks at its middle, so the output keeps its state
vtop top 0 pwl(0 {start/ratio} {tpark} {start/ratio} {tband} {park/ratio})
rtop top sense 6.8meg
rbottom sense 0 5.2meg
ctop top sense 0.38p
cbottom sense 0 0.5p

* SPEED from a kit inverter, low, high, then low again
vspeed speed_in 0 pwl(0 {vdd} {trise} {vdd} {trise+10n} 0 {tfall} 0 {tfall+10n} {vdd})
xspeed speed_in 0 0 vdd vdd speed sky130_fd_sc_hd__inv_1

* device under test
xcomparator vdd 0 vref sense speed ready out lizbrow_comparator
xschmitt vdd 0 out reset_n lizbrow_schmitt
xbuffer reset_n 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_1

.save v(vdd) v(vref) v(sense) v(reset_n) v(ready)

.options klu
.control
set num_threads=1
* the first run finds the settled VREF, where SENSE then parks
alterparam start = 0.59
reset
* uic: the rail starts at 0 V, where the operating point can land on a false root far outside
* the rails (doc/failures.rst, operating point at a dead rail)
tran 0.5u 300u 0 0.5u uic
meas tran vref_settled avg v(vref) from=250u to=300u
alterparam park = $&vref_settled
set parked = "$&vref_settled"
echo "vref_settled_v = $&vref_settled"

* each side of the band in turn
foreach above 1 0
  if $above = 1
    let begin = $parked + 0.03
  else
    let begin = $parked - 0.03
  end
  alterparam start = $&begin
  reset
  tran 0.2u 900u 0 0.2u uic
  let reset_share = v(reset_n)/v(vdd)
  meas tran vref_before_rise avg v(vref) from=480u to=500u
  meas tran vref_rise_low min v(vref) from=500u to=700u
  meas tran vref_rise_high max v(vref) from=500u to=700u
  meas tran vref_before_fall avg v(vref) from=680u to=700u
  meas tran vref_fall_low min v(vref) from=700u to=900u
  meas tran vref_fall_high max v(vref) from=700u to=900u
  meas tran reset_least min reset_share from=450u to=900u
  meas tran reset_most max reset_share from=450u to=900u
  meas tran ready_least min v(ready) from=450u to=900u
  let kick_rise = 1000*(vref_rise_high - vref_before_rise)
  if vref_before_rise - vref_rise_low gt vref_rise_high - vref_before_rise
    let kick_rise = 1000*(vref_before_rise - vref_rise_low)
  end
  let kick_fall = 1000*(vref_fall_high - vref_before_fall)
  if vref_before_fall - vref_fall_low gt vref_fall_high - vref_before_fall
    let kick_fall = 1000*(vref_before_fall - vref_fall_low)
  end
  let reset_swing = 100*(reset_most - reset_least)
  let reset_level = 100*reset_most
  let ready_share = 100*ready_least/v(vdd)[length(time)-1]
  if $above = 1
    echo "kick_rise_high_mv = $&kick_rise"
    echo "kick_fall_high_mv = $&kick_fall"
    echo "reset_swing_high_pct = $&reset_swing"
    echo "reset_level_high_pct = $&reset_level"
    echo "ready_low_high_pct = $&ready_share"
    set kick_rise_high = "$&kick_rise"
    set kick_fall_high = "$&kick_fall"
    set swing_high = "$&reset_swing"
  else
    echo "kick_rise_low_mv = $&kick_rise"
    echo "kick_fall_low_mv = $&kick_fall"
    echo "reset_swing_low_pct = $&reset_swing"
    echo "reset_level_low_pct = $&reset_level"
    echo "ready_low_low_pct = $&ready_share"
  end
end

* largest VREF move and largest RESET_N move over the four edges
let kick_max = kick_rise
if kick_fall gt kick_max
  let kick_max = kick_fall
end
if $kick_rise_high gt kick_max
  let kick_max = $kick_rise_high
end
if $kick_fall_high gt kick_max
  let kick_max = $kick_fall_high
end
let swing_max = reset_swing
if $swing_high gt swing_max
  let swing_max = $swing_high
end
echo "kick_max_mv = $&kick_max"
echo "reset_swing_max_pct = $&swing_max"
.endc
.end
