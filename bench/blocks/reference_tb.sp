* lizbrow reference block, VREF and branch currents over 0 to 70 C, operating points of the core


vsup sup 0 {vdd}
rsup sup vdd 1
xbias vdd 0 pbias nbias lizbrow_self_bias
xdelta vdd 0 pbias vref settle lizbrow_delta_vth
xstart vdd 0 pbias vref ready settle lizbrow_startup

* loads
cwire vref 0 50f
cgate vref 0 20f
xload 0 ready 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* a second core at the highest rail with NBIAS forced, whose source current crosses zero at every operating point
vhigh high 0 1.98
vforce forced 0 0.3
xbias_forced high 0 pbias_forced forced lizbrow_self_bias
xdelta_forced high 0 pbias_forced vref_forced settle_forced lizbrow_delta_vth

* the core also has a zero-current operating point, so every point starts from the live one
.nodeset v(nbias)=0.27 v(xbias.middle)=0.12 v(vref)=0.6

.control
set num_threads=1
save v(vref) v(nbias) v(ready) v(vdd) i(vsup) i(vforce) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmn3_0_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdelta.xmn4_0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xstart.xmn16.msky130_fd_pr__nfet_01v8[id]
dc temp 0 70 0.5
let i1 = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
* MN3 is sixteen equal fingers
let i2 = 16*@m.xbias.xmn3_0_0.msky130_fd_pr__nfet_01v8_lvt[id]
let i3 = 6*@m.xdelta.xmn4_0.msky130_fd_pr__nfet_01v8_lvt[id]

* index 54 is 27 C
let vref_v = v(vref)[54]
let dev = (v(vref) - vref_v)*1e3
let vref_dev_min_mv = vecmin(dev)
let vref_dev_max_mv = vecmax(dev)
let iref_na = i1[54]*1e9
let ibranch2_na = i2[54]*1e9
let ibranch3_na = i3[54]*1e9
let idd_na = -i(vsup)[54]*1e9
let iref_min_na = vecmin(i1)*1e9
let iref_max_na = vecmax(i1)*1e9

* a dead core reads a few picoamps and leaves ready low
let live = vecmin(v(nbias)) gt 0.15 and vecmin(i1) gt 1e-10 and vecmin(v(ready)/v(vdd)) gt 0.8
let core_live = live*1

let vref_0c = v(vref)[0]
let vref_70c = v(vref)[140]
let iref_0c_na = i1[0]*1e9
let iref_70c_na = i1[140]*1e9
let ikick_70c_pa = abs(@m.xstart.xmn16.msky130_fd_pr__nfet_01v8[id][140])*1e12
echo "vref_v = $&vref_v"
echo "iref_na = $&iref_na"
echo "ibranch2_na = $&ibranch2_na"
echo "ibranch3_na = $&ibranch3_na"
echo "idd_na = $&idd_na"
echo "iref_min_na = $&iref_min_na"
echo "iref_max_na = $&iref_max_na"
echo "vref_dev_min_mv = $&vref_dev_min_mv"
echo "vref_dev_max_mv = $&vref_dev_max_mv"
echo "vref_0c_v = $&vref_0c"
echo "vref_70c_v = $&vref_70c"
echo "iref_0c_na = $&iref_0c_na"
echo "iref_70c_na = $&iref_70c_na"
echo "ikick_70c_pa = $&ikick_70c_pa"
echo "core_live = $&core_live"

* forced NBIAS at 1.98 V, zero crossings above 50 mV
dc vforce 0.05 1.0 0.005
let residual = i(vforce)
let crossings = 0
let index = 1
while index lt length(residual)
  if residual[index]*residual[index - 1] le 0
    let crossings = crossings + 1
  end
  let index = index + 1
end
echo "operating_points = $&crossings"
.endc
.end
