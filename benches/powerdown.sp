powerdown: lux_adc converting, then EN low, and each supply's current in three power-down states
* The front end and the logic are wired as lux_adc wires them, each behind an ammeter of its own, so that
* the logic's share of the power-down current can be read apart. EN is low until 160 us, so the operating
* point is the settled power-down, as in the single bench, and START is held high, so EN's rise starts the
* first conversion: the edge of 202 us sees EN high and the front end wakes at 302 us. The host stops CLK in
* its low phase at the instant EN falls, in period 4 of the search, and the first state is read 0.75 ms
* later. CLK then runs again with EN still low; its first edge returns the sequencer to period 0, and the
* second state is read from the period after it. Last RST_N falls with EN low. Each state is read over one
* whole clock period once its current has settled, since every clock edge costs the run a few hundred time
* points.
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/benches/modes.inc
.include $ROOT/benches/logic_cells.inc
.include $ROOT/benches/untrimmed.inc

vfrontend vdd vdd_frontend 0
vlogic vdd vdd_logic 0
xfront vdd_frontend vdd_frontend 0 vref ibias bias_en in latch_clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3
+ dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 cmp lux_frontend
xsar clk rst_n en start zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0 trim_g1 trim_g2 trim_g3
+ cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4
+ trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd_logic 0 lux_sar

* EN rises at 160 us, EN falls and CLK stops at 760 us, CLK runs again from 1.76 ms, and RST_N falls at 2.06 ms
vrun clk_run 0 pwl(0 1 760u 1 760.005u 0 1.76m 0 1.760005m 1)
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd} 2.06m {vdd} 2.060005m 0)
ven en_source 0 pwl(0 0 160u 0 160.005u {vdd} 760u {vdd} 760.005u 0)
vstart start_source 0 {vdd}

* input, 1 MOhm in parallel with 4 pF
vin in_source 0 0.430
rin in_source in 1meg
cin in 0 4p

.ic v(cmp)=0 v(xfront.cmpb)={vdd}
.save i(vfrontend) i(vlogic) i(vref) i(vhostbias) v(en) v(eoc) v(bias_en) v(latch_clk) v(xfront.vr)

.control
set num_threads=1
tran 10u 2.21m

let half = vsupply / 2

* the front end must be down 1 us after EN falls, with no clock edge since
meas tran biasoff find v(bias_en) at=761u
if biasoff > half
  echo "powerdown: BIAS_EN is still high 1 us after EN fell with CLK stopped"
  quit 1
end
* BIAS_EN's delay from EN at the pin, at the half-supply crossings
meas tran tenfall when v(en)=$&half fall=1
meas tran tbiasfall when v(bias_en)=$&half fall=1 td=759u
let en_to_bias_ns = (tbiasfall - tenfall) * 1e9
echo "en_to_bias_ns = $&en_to_bias_ns"

* no conversion may end once EN is low
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc > 0
  echo "powerdown: EOC rose at $&teoc s with EN low"
  quit 1
end

* running: two periods of the search, before EN falls
let supply = i(vfrontend) + i(vlogic) - i(vref) - i(vhostbias)
meas tran irun avg supply from=502u to=702u
let running_ua = irun * 1e6
echo "running_ua = $&running_ua"

* power-down: CLK stopped, CLK running, and RST_N low, each with EN low
let starts = vector(3)
let starts[0] = 1.51m
let starts[1] = 1.902m
let starts[2] = 2.102m
let k = 0
while k < 3
  let from = starts[k]
  let to = from + 100u
  meas tran biasdown find v(bias_en) at=$&from
  meas tran latchheld find v(latch_clk) at=$&from
  if biasdown > half
    echo "powerdown: BIAS_EN is high in power-down state $&k"
    quit 1
  end
  if latchheld < half
    echo "powerdown: LATCH_CLK is low in power-down state $&k"
    quit 1
  end
  meas tran ifrontend avg i(vfrontend) from=$&from to=$&to
  meas tran ilogic avg i(vlogic) from=$&from to=$&to
  meas tran iref avg i(vref) from=$&from to=$&to
  meas tran ipin avg i(vhostbias) from=$&from to=$&to
  let vdd_na = (ifrontend + ilogic) * 1e9
  let vref_na = -iref * 1e9
  let ibias_na = -ipin * 1e9
  let total_na = vdd_na + vref_na + ibias_na
  let logic_na = ilogic * 1e9
  let analog_na = total_na - logic_na
  let off_ratio = total_na * 1e-3 / running_ua
  echo "vdd_na = $&vdd_na"
  echo "vref_na = $&vref_na"
  echo "ibias_na = $&ibias_na"
  echo "logic_na = $&logic_na"
  echo "analog_na = $&analog_na"
  echo "total_na = $&total_na"
  echo "off_ratio = $&off_ratio"
  let k = k + 1
end
.endc
.end
