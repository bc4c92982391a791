stack: lux_adc on the photodiode stack at two light levels, beside an unloaded copy of the stack
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/untrimmed.inc

xsar clk rst_n vdd vdd zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0 trim_g1 trim_g2 trim_g3
+ cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4
+ trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd_logic 0 lux_sar_cosim

.include $ROOT/benches/photodiode.inc

* the light steps while the first conversion searches
* Part 1 falls from 10 uA to 100 nA, so the reset meets the slowest recovery.
.param first = {part == 1 ? 10u : part == 2 ? 100n : 1u}
.param second = {part == 1 ? 100n : part == 2 ? 1u : 10u}
vlight light 0 pwl(0 {first} 0.600m {first} 0.601m {second})

* the loaded stack on IN, and an unloaded copy
xstack in light 0 photodiode_stack
xopen open light 0 photodiode_stack

.save v(open) v(in)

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
let k = 1
while k <= 2
  let teoc = -1
  let tsample = -1
  meas tran teoc when v(eoc)=$&half rise=$&k
  meas tran tsample when v(rst_fg)=$&half fall=$&k
  if teoc < 0
    echo "stack: EOC did not rise for conversion $&k"
    quit 1
  end
  if tsample < 0
    echo "stack: no sampling edge for conversion $&k"
    quit 1
  end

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

  meas tran voc find v(open) at=$&tsample
  meas tran fgvr find fgreset at=$&tsample
  meas tran dummyvr find dummyreset at=$&tsample
  let tbefore = tsample - 1u
  meas tran spread find fgspread at=$&tbefore
  let spreadlsb = spread / fg_lsb
  let error = code - voc / lsb
  let fgmv = fgvr * 1000
  let dummymv = dummyvr * 1000
  echo "voc_v = $&voc"
  echo "code = $&code"
  echo "error_lsb = $&error"
  echo "fg_reset_mv = $&fgmv"
  echo "dummy_reset_mv = $&dummymv"
  echo "reset_spread_lsb = $&spreadlsb"
  let k = k + 1
end
.endc
.end
