conversion: lux_adc from power-up, eight stack voltages from 1 MOhm in parallel with 4 pF
.include $ROOT/benches/converter.inc

* input, stepped while the previous conversion searches
* The order meets the reset with large steps both ways.
vin in_source 0 pwl(0 0.050
+ 0.600m 0.050 0.601m 1.150
+ 1.600m 1.150 1.601m 0.210
+ 2.600m 0.210 2.601m 1.010
+ 3.600m 1.010 3.601m 0.370
+ 4.600m 0.370 4.601m 0.850
+ 5.600m 0.850 5.601m 0.530
+ 6.600m 0.530 6.601m 0.690)
rin in_source in 1meg
cin in 0 4p

.save i(vdd) i(vref)

.control
set num_threads=1
tran 10u 8.25m

let half = vsupply / 2
let lsb = 1.2 / 256
let fgreset = v(xadc.xcore.fga) - v(xadc.vr)
let dummyreset = v(xadc.xcore.fgd) - v(xadc.vr)
let volts = vector(8)
compose volts values 0.050 1.150 0.210 1.010 0.370 0.850 0.530 0.690

* one code a conversion, read half a period after EOC rises
let k = 1
while k <= 8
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
  echo "vin_v = $&vin"
  echo "code = $&code"
  echo "error_lsb = $&error"

  * floating gates against VR at this conversion's sampling edge
  let tsample = -1
  meas tran tsample when v(xadc.rst_fg)=$&half fall=$&k
  if tsample < 0
    echo "conversion: no sampling edge for conversion $&k"
    quit 1
  end
  meas tran fgvr find fgreset at=$&tsample
  meas tran dummyvr find dummyreset at=$&tsample
  let fgmv = fgvr * 1000
  let dummymv = dummyvr * 1000
  echo "fg_reset_mv = $&fgmv"
  echo "dummy_reset_mv = $&dummymv"
  let k = k + 1
end

* power over the seven whole conversions between the first and last EOC
meas tran tfirst when v(eoc)=$&half rise=1
meas tran tlast when v(eoc)=$&half rise=8
meas tran ivdd avg i(vdd) from=$&tfirst to=$&tlast
meas tran ivref avg i(vref) from=$&tfirst to=$&tlast
let power = -(ivdd * vsupply + ivref * 1.2) * 1e6
echo "power_uw = $&power"
.endc
.end
