powerdown: lux_adc converting, then EN low, and each supply's current in power-down
* The front end and the logic are wired as lux_adc wires them, each behind an ammeter of its own, so that
* the logic's share of the power-down current can be read apart.
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/benches/modes.inc
.include $ROOT/benches/logic_cells.inc

vfrontend vdd vdd_frontend 0
vlogic vdd vdd_logic 0
xfront vdd_frontend vdd_frontend 0 vref ibias bias_en in latch_clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3
+ dacn4 dacn5 dacn6 dacn7 cmp lux_frontend
xsar clk rst_n en start cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 bias_en latch_clk
+ d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd_logic 0 lux_sar

* EN falls in the MSB trial of the first conversion
ven en_source 0 pwl(0 {vdd} 350u {vdd} 350.005u 0)
vstart start_source 0 {vdd}

* input, 1 MOhm in parallel with 4 pF
vin in_source 0 0.430
rin in_source in 1meg
cin in 0 4p

.ic v(cmp)=0 v(xfront.cmpb)={vdd}
.save i(vfrontend) i(vlogic) i(vref) i(vhostbias) v(eoc) v(bias_en) v(xfront.vr)

.control
set num_threads=1
tran 10u 1.41m

* running: two periods of the search, before EN falls
* power-down: two whole periods, 0.75 ms after the front end went down
let supply = i(vfrontend) + i(vlogic) - i(vref) - i(vhostbias)
meas tran irun avg supply from=202u to=402u
meas tran ifrontend avg i(vfrontend) from=1.202m to=1.402m
meas tran ilogic avg i(vlogic) from=1.202m to=1.402m
meas tran iref avg i(vref) from=1.202m to=1.402m
meas tran ipin avg i(vhostbias) from=1.202m to=1.402m

* no conversion may end once EN is low
let half = vsupply / 2
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc > 0
  echo "powerdown: EOC rose at $&teoc s with EN low"
  quit 1
end
meas tran biasoff find v(bias_en) at=1.202m
if biasoff > half
  echo "powerdown: BIAS_EN is still high with EN low"
  quit 1
end

let vdd_na = (ifrontend + ilogic) * 1e9
let vref_na = -iref * 1e9
let ibias_na = -ipin * 1e9
let total_na = vdd_na + vref_na + ibias_na
let logic_na = ilogic * 1e9
let analog_na = total_na - logic_na
let running_ua = irun * 1e6
let off_ratio = total_na * 1e-3 / running_ua
echo "running_ua = $&running_ua"
echo "vdd_na = $&vdd_na"
echo "vref_na = $&vref_na"
echo "ibias_na = $&ibias_na"
echo "logic_na = $&logic_na"
echo "analog_na = $&analog_na"
echo "total_na = $&total_na"
echo "off_ratio = $&off_ratio"
.endc
.end
