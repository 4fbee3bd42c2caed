* lizbrow_divider block bench

* supply through 1 ohm, with a 1.8 to 1.5 V step for the settling runs
Vsupply supply_dc 0 dc {vdd}
Vstep supply supply_dc pwl(0 0 100n 0 110n -0.3)
Rsupply supply vdd 1
Vground vss 0 0

* trim drivers on the same rail, input high for a zero bit
Vbit4 bit4_n 0 dc 0
Vbit3 bit3_n 0 dc 0
Vbit2 bit2_n 0 dc 0
Vbit1 bit1_n 0 dc 0
Vbit0 bit0_n 0 dc 0
Xdrive4 bit4_n vss vss vdd vdd trim4 sky130_fd_sc_hd__inv_1
Xdrive3 bit3_n vss vss vdd vdd trim3 sky130_fd_sc_hd__inv_1
Xdrive2 bit2_n vss vss vdd vdd trim2 sky130_fd_sc_hd__inv_1
Xdrive1 bit1_n vss vss vdd vdd trim1 sky130_fd_sc_hd__inv_1
Xdrive0 bit0_n vss vss vdd vdd trim0 sky130_fd_sc_hd__inv_1

Xdivider vdd vss trim4 trim3 trim2 trim1 trim0 sense lizbrow_divider

* comparator input, 100 fF with the model's edge bias
Xload sense vss sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92

.options klu
.control
set num_threads=1
* tight tolerances, the ratio is wanted to 1e-5
option reltol = 1e-6 vntol = 1e-9
* reference at tt and 27 C less half the input hysteresis
let vref = 0.604
let rail = @vsupply[dc]
let failures = 0
let vfall = vector(32)
let current = vector(2)
let ron = vector(5)
let segment = vector(5)

* ratio and ideal falling threshold per code
let code = 0
while code < 32
  let weight = 16
  foreach n 4 3 2 1 0
    let level = (1 - floor(code / weight) + 2 * floor(code / (2 * weight))) * rail
    alter vbit$n dc = $&level
    let weight = weight / 2
  end
  op
  if v(sense) < 0 | v(sense) > v(vdd)
    let failures = failures + 1
  end
  let vfall[code] = vref * v(vdd) / v(sense)
  if code = 0
    let current[0] = -i(vsupply) * 1e6
  end
  let ratio = v(sense) / v(vdd)
  let volts = vfall[code]
  if code < 10
    echo "ratio_c0$&code = $&ratio"
    echo "vfall_c0$&code = $&volts"
  else
    echo "ratio_c$&code = $&ratio"
    echo "vfall_c$&code = $&volts"
  end
  if code > 0
    let step = (vfall[code] - vfall[code - 1]) * 1000
    if code < 10
      echo "step_mv_c0$&code = $&step"
    else
      echo "step_mv_c$&code = $&step"
    end
  end
  destroy op1
  let code = code + 1
end
let steps = (vfall[1,31] - vfall[0,30]) * 1000
let step_min = vecmin(steps)
let step_max = vecmax(steps)
echo "step_min_mv = $&step_min"
echo "step_max_mv = $&step_max"
let idd = current[0]
echo "idd_code0_ua = $&idd"

* closed switch resistance at a 1.5 V rail, segments measured open at code 31
let rail = 1.5
alter vsupply dc = 1.5
let code = 31
while code >= 0
  let weight = 16
  foreach n 4 3 2 1 0
    let level = (1 - floor(code / weight) + 2 * floor(code / (2 * weight))) * rail
    alter vbit$n dc = $&level
    let weight = weight / 2
  end
  op
  if v(sense) < 0 | v(sense) > v(vdd)
    let failures = failures + 1
  end
  let string = i(vground)
  let tap = vector(6)
  let tap[0] = v(xdivider.tap5)
  let tap[1] = v(xdivider.tap4)
  let tap[2] = v(xdivider.tap3)
  let tap[3] = v(xdivider.tap2)
  let tap[4] = v(xdivider.tap1)
  let tap[5] = v(vdd)
  let weight = 16
  let index = 0
  while index < 5
    let across = (tap[index + 1] - tap[index]) / string
    if code = 31
      let segment[index] = across
    else
      if floor(code / weight) - 2 * floor(code / (2 * weight)) = 0
        let value = across / (1 - across / segment[index])
        if value > ron[index]
          let ron[index] = value
        end
      end
    end
    let weight = weight / 2
    let index = index + 1
  end
  destroy op1
  let code = code - 1
end
let bit = 4
let index = 0
while index < 5
  let value = ron[index]
  echo "ron_ohm_bit$&bit = $&value"
  let bit = bit - 1
  let index = index + 1
end
let worst = vecmax(ron) / segment[4] * 100
echo "ron_max_pct_lsb = $&worst"

* settling after the rail step, from its start, to 0.5 mV
let held = vector(2)
foreach code 0 16 31
  let code = $code
  let rail = 1.8
  let weight = 16
  foreach n 4 3 2 1 0
    let level = (1 - floor(code / weight) + 2 * floor(code / (2 * weight))) * rail
    alter vbit$n dc = $&level
    let weight = weight / 2
  end
  alter vsupply dc = 1.5
  op
  let held[0] = v(sense)
  destroy op1
  alter vsupply dc = 1.8
  save sense
  option reltol = 1e-4
  tran 2n 2u
  option reltol = 1e-6
  let error = abs(v(sense) - held[0])
  if vecmax(v(sense)) > 1.8 | vecmin(v(sense)) < 0
    let failures = failures + 1
  end
  meas tran early find error at = 250n
  meas tran final find error at = 2u
  let early = early * 1000
  let final = final * 1000
  if final > 0.5
    let settle = 2
    echo "settled_c$code = 0"
  else
    meas tran late when error = 0.5m cross = last
    let settle = (late - 100n) * 1e6
    echo "settled_c$code = 1"
  end
  echo "settle_us_c$code = $&settle"
  echo "error_150ns_mv_c$code = $&early"
  echo "error_2us_mv_c$code = $&final"
  destroy tran1
end

* threshold shift with temperature and rail, against 27 C and 1.62 V
let reference = vector(32)
save all
let condition = 0
foreach temperature 27 0 70
 foreach supply_level 1.62 1.50
  option temp = $temperature
  let rail = $supply_level
  alter vsupply dc = $&rail
  let largest = 0
  let code = 0
  while code < 32
    let weight = 16
    foreach n 4 3 2 1 0
      let level = (1 - floor(code / weight) + 2 * floor(code / (2 * weight))) * rail
      alter vbit$n dc = $&level
      let weight = weight / 2
    end
    op
    if v(sense) < 0 | v(sense) > v(vdd)
      let failures = failures + 1
    end
    let threshold = vref * v(vdd) / v(sense)
    if condition = 0
      let reference[code] = threshold
    end
    let change = abs(threshold - reference[code]) * 1000
    if change > largest
      let largest = change
    end
    destroy op1
    let code = code + 1
  end
  if condition > 0
    echo "shift_mv_t{$temperature}_r{$supply_level} = $&largest"
  end
  let condition = condition + 1
 end
end
echo "sense_outside_rails = $&failures"
.endc
.end
