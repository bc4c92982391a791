* one conversion on request, from power-down and back to it, for the single and single_cosim benches
* EN is low until 160 us, so the operating point is the settled power-down. The logic leaves its reset at
* 152 us and stops its clock at 252 us, and the power-down power is read over the next whole period. The START
* pulse from 250 to 350 us is seen at the edge of 302 us, the front end wakes at 402 us, and EOC at 1402 us
* returns it to power-down, where it must stay for the two periods that the run goes on.
* Each deck wires the converter as xadc behind the ammeter vadc, with the logic on transistors or
* co-simulated, and sets logic_transistors.
vrun clk_run 0 1
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd})
ven en_source 0 pwl(0 0 160u 0 160.005u {vdd})
vstart start_source 0 pwl(0 0 250u 0 250.005u {vdd} 350u {vdd} 350.005u 0)

* input, 1 MOhm in parallel with 4 pF
.param vinput = 0.290
vin in_source 0 {vinput}
rin in_source in 1meg
cin in 0 4p

.csparam vinput={vinput}
.ic v(xadc.cmp)=0 v(xadc.xfront.cmpb)={vdd}
.save v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(xadc.bias_en)
.save i(vadc) i(vref) i(vhostbias) v(ibias) v(vref)

.control
set num_threads=1
tran 10u 1.62m

let half = vsupply / 2
let lsb = 1.2 / 256
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc < 0
  echo "single: EOC did not rise after START"
  quit 1
end
let tdown = -1
meas tran tdown when v(xadc.bias_en)=$&half fall=1
if tdown < teoc - 1u
  echo "single: the front end did not return to power-down at EOC"
  quit 1
end

* one START pulse wakes the front end once, so BIAS_EN must not rise again in the two periods after EOC
let twake2 = -1
meas tran twake2 when v(xadc.bias_en)=$&half rise=2
if twake2 > 0
  echo "single: the front end woke again at $&twake2 s after one START pulse"
  quit 1
end

* code read half a period after EOC rises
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
let error = code - vinput / lsb

echo "code = $&code"
echo "error_lsb = $&error"

* energy and power-down power, where the logic's own current is in the run
if logic_transistors > 0
  * power drawn from VDD, VREF and the host's bias pin
  let power = i(vadc) * vsupply - i(vref) * vreference - i(vhostbias) * v(ibias)
  * The window holds the edges that see START, whose few femtojoules the conversion's energy counts too.
  meas tran poff avg power from=252.5u to=352.5u
  let tend = tdown + 10u
  meas tran energy integ power from=250u to=$&tend

  * average power at 10 S/s: the conversion's energy, and power-down for the rest of each 100 ms
  let rate = 10
  let window = tend - 250u
  let average = poff + (energy - poff * window) * rate
  let energy_nj = energy * 1e9
  let poff_nw = poff * 1e9
  let average_nw = average * 1e9
  echo "energy_nj = $&energy_nj"
  echo "poff_nw = $&poff_nw"
  echo "power_10sps_nw = $&average_nw"
end
.endc
