* lizbrow comparator input-referred hysteresis, block alone

.param vref0=0.59 span=0.03 ramp=3000u

* supply and reference
vsupply vdd 0 {vdd}
vreference vref 0 {vref0}

* SENSE a slow triangle about VREF, 0.02 mV/us each way
vsense sense 0 pwl(0 {vref0-span} 20u {vref0-span} {20u+ramp} {vref0+span} {40u+ramp} {vref0+span} {40u+2*ramp} {vref0-span})

* SPEED low, READY high
vspeed speed 0 0
vready ready 0 {vdd}

xcomparator vdd 0 vref sense speed ready out lizbrow_comparator
cout out 0 10f

.save v(vdd) v(sense) v(vref) v(out)

.options klu
.control
set num_threads=1
tran 1u 6040u 0 1u
let difference = v(sense) - v(vref)
let crossing = v(out) - 0.5*v(vdd)
meas tran up_v find difference when crossing=0 cross=1
meas tran down_v find difference when crossing=0 cross=2
let hyst = 1000*abs(up_v - down_v)
let offset = 1000*(up_v + down_v)/2
echo "hyst_mv = $&hyst"
echo "offset_mv = $&offset"
.endc
.end
