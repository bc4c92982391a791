* two stack voltages from 1 MOhm in parallel with 4 pF, converted from power-up by the conversion and power benches

* input, stepped while the first conversion searches
* Part 1 and 2 meet the reset with the largest steps up and down, and every part holds the first conversion
* after reset.
.param first = {part == 1 ? 0.050 : part == 2 ? 1.010 : part == 3 ? 0.370 : 0.690}
.param second = {part == 1 ? 1.150 : part == 2 ? 0.210 : part == 3 ? 0.850 : 0.530}
vin in_source 0 pwl(0 {first} 0.600m {first} 0.601m {second})
rin in_source in 1meg
cin in 0 4p

.csparam first={first}
.csparam second={second}

.control
set num_threads=1
if tight_steps > 0
  option trtol=0.5 chgtol=1e-16
end
tran 10u 2.25m

let half = vsupply / 2
let lsb = 1.2 / 256
* FG swing for one LSB at the input, at the architecture's attenuation of 0.49
let fg_lsb = 0.49 * lsb
let fgreset = v(xfront.xcore.fga) - v(xfront.vr)
let dummyreset = v(xfront.xcore.fgd) - v(xfront.vr)
let fgspread = v(xfront.xcore.fga) - v(xfront.xcore.fgd)
let volts = vector(2)
let volts[0] = first
let volts[1] = second

* one code a conversion, read half a period after EOC rises
let k = 1
while k <= 2
  let teoc = -1
  meas tran teoc when v(eoc)=$&half rise=$&k
  if teoc < 0
    echo "conversion: EOC did not rise for conversion $&k"
    quit 1
  end
  if k > 1
    if abs(teoc - tprevious - 1m) > 1u
      echo "conversion: EOC of conversion $&k came $&teoc s, not 1 ms after the last one"
      quit 1
    end
  end
  let tprevious = teoc
  let tread = teoc + 50u
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7
    meas tran dbit find v(d$bit) at=$&tread
    if dbit > half
      let code = code + weight
    end
    let weight = weight * 2
  end
  let vin = volts[k - 1]
  let error = code - vin / lsb
  let eocus = teoc * 1e6
  echo "vin_v = $&vin"
  echo "eoc_us = $&eocus"
  echo "code = $&code"
  echo "error_lsb = $&error"

  * floating gates at this conversion's sampling edge, and their difference 1 us before it
  let tsample = -1
  meas tran tsample when v(rst_fg)=$&half fall=$&k
  if tsample < 0
    echo "conversion: no sampling edge for conversion $&k"
    quit 1
  end
  let tbefore = tsample - 1u
  meas tran fgvr find fgreset at=$&tsample
  meas tran dummyvr find dummyreset at=$&tsample
  meas tran spread find fgspread at=$&tbefore
  let fgmv = fgvr * 1000
  let dummymv = dummyvr * 1000
  let spreadlsb = spread / fg_lsb
  echo "fg_reset_mv = $&fgmv"
  echo "dummy_reset_mv = $&dummymv"
  echo "reset_spread_lsb = $&spreadlsb"
  let k = k + 1
end

* currents and power over the second conversion
* The logic's own current counts only where it runs on transistors. Co-simulated, its ammeter reads the kit
* cells at its pins alone, so the VDD current less the logic's is what the two views share, and the power is
* the converter's less the logic's core.
meas tran tfirst when v(eoc)=$&half rise=1
meas tran tsecond when v(eoc)=$&half rise=2
meas tran ivdd avg i(vdd) from=$&tfirst to=$&tsecond
meas tran ivref avg i(vref) from=$&tfirst to=$&tsecond
meas tran ilogic avg i(vlogic) from=$&tfirst to=$&tsecond
let analog = (-ivdd - ilogic) * 1e6
let logic = ilogic * 1e6
let reference = -ivref * 1e6
echo "analog_ua = $&analog"
echo "logic_ua = $&logic"
echo "vref_ua = $&reference"
let power = -(ivdd * vsupply + ivref * 1.2) * 1e6
if logic_transistors > 0
  echo "power_uw = $&power"
else
  echo "power_less_logic_uw = $&power"
end
.endc
