* lizbrow settle comparisons of the start-up against mismatch, read after a long settle

.param i3=1n
vsup sup 0 DC {vdd} PWL(0 0 10u {vdd})
rsup sup vdd 1
xbias vdd 0 pbias nbias lizbrow_self_bias
* the branch's own supply and ground carry I3 and I4, so the read needs no device names, which
* the extracted block renumbers
xdelta vdd_delta vss_delta pbias vref settle lizbrow_delta_vth
vi3 vdd vdd_delta 0
vi4 vss_delta 0 0
xstart vdd 0 pbias vref ready settle lizbrow_startup

* loads
cwire vref 0 50f
cgate vref 0 20f
* the PBIAS route is shielded by VDD, so its wire capacitance goes to VDD
cwire_pbias pbias vdd 10f
xload 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current drawn from SETTLE as a share of I3, so the mirrors read I4/I3 lowered by v(share)
vshare share 0 0
binject settle 0 I = {i3}*v(share)

* Gear: under trapezoidal integration the capacitor currents of the branch rang undamped after a
* start from the all-zero state, and I4 read 0.17 to 2.17 of I3 with every node voltage settled
.options method=gear reltol=1e-4

* the nodes are used by the operating points of the trip search; the transient starts at zero
.nodeset v(nbias)=0.27 v(xbias.middle)=0.12 v(vref)=0.6 v(xstart.proven)={vdd}

.control
set num_threads=1
save v(vdd) v(vref) v(ready) v(share) v(xstart.charging) v(xstart.holding) i(vi3) i(vi4)

* power-up from the all-zero state and 4 ms of settling, long enough at ss 0 C
tran 1u 4m 0 2u uic
let last = length(v(vdd)) - 1
let i3 = abs(i(vi3)[last])
let i4 = abs(i(vi4)[last])
let settled_ratio = i4/i3
let ready_held = v(ready)[last]/v(vdd)[last]
let vref_v = v(vref)[last]
let i3_na = i3*1e9
echo "vref_v = $&vref_v"
echo "i3_na = $&i3_na"
echo "settled_ratio = $&settled_ratio"
echo "ready_held = $&ready_held"
set i3_value = "$&i3"
set ratio_value = "$&settled_ratio"

* each trip by bisection on operating points, free of the lag of a node moved by one core unit
* a comparison has tripped once its node leaves its rail by 0.1 V, a few thermal voltages past
* the balance, or once READY has fallen
alterparam i3 = $i3_value
reset
set low = 0
set high = 0.95
repeat 14
  let middle = ($low + $high)/2
  set middle_value = "$&middle"
  alter vshare dc = $middle_value
  op
  let tripped = v(xstart.charging) gt 0.1 or v(ready) lt 0.5*v(vdd)
  if tripped
    set high = $middle_value
  else
    set low = $middle_value
  end
end
let charging_trip_ratio = $ratio_value - ($low + $high)/2
let charging_margin = $ratio_value/charging_trip_ratio
echo "charging_trip_ratio = $&charging_trip_ratio"
let charging_log_margin = ln(charging_margin)
echo "charging_margin = $&charging_margin"
echo "charging_log_margin = $&charging_log_margin"
set charging_value = "$&charging_margin"

set low = 0
set high = -8
repeat 14
  let middle = ($low + $high)/2
  set middle_value = "$&middle"
  alter vshare dc = $middle_value
  op
  let tripped = v(vdd) - v(xstart.holding) gt 0.1 or v(ready) lt 0.5*v(vdd)
  if tripped
    set high = $middle_value
  else
    set low = $middle_value
  end
end
let falling_trip_ratio = $ratio_value - ($low + $high)/2
let falling_margin = falling_trip_ratio/$ratio_value
echo "falling_trip_ratio = $&falling_trip_ratio"
let falling_log_margin = ln(falling_margin)
echo "falling_margin = $&falling_margin"
echo "falling_log_margin = $&falling_log_margin"

* margin as the smaller factor between the settled ratio and a trip
let settle_margin = $charging_value
if falling_margin lt $charging_value
  let settle_margin = falling_margin
end
echo "settle_margin = $&settle_margin"
.endc
.end
