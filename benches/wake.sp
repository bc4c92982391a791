wake: lux_adc powered down from the start, EN rising after 205 us, and the first conversion after it
* START is held high, so the conversion follows EN alone. The operating point is solved with EN low, which
* is the power-down fully settled, with VR and both gates pulled to VDD.
* The logic is co-simulated, and the front end and the logic are wired as lux_adc wires them.
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/benches/modes.inc
.include $ROOT/benches/logic_cosim.inc
.include $ROOT/benches/untrimmed.inc

xfront vdd vdd 0 vref ibias bias_en in latch_clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6
+ dacn7 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 cmp lux_frontend
xsar clk rst_n en start zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0 trim_g1 trim_g2 trim_g3
+ cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4
+ trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd 0 lux_sar_cosim

vrun clk_run 0 1
vrst rst_source 0 pwl(0 0 1u 0 1.005u {vdd})
ven en_source 0 pwl(0 0 205u 0 205.005u {vdd})
vstart start_source 0 {vdd}

* input, 1 MOhm in parallel with 4 pF
.param vinput = 0.910
vin in_source 0 {vinput}
rin in_source in 1meg
cin in 0 4p

.csparam vinput={vinput}
.ic v(cmp)=0 v(xfront.cmpb)={vdd}
.save v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)

.control
set num_threads=1
tran 10u 1.46m

let half = vsupply / 2
let lsb = 1.2 / 256
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc < 0
  echo "wake: EOC did not rise after EN"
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
* rising clock edges after EN's rise, the last one raising EOC
let periods = floor((teoc - 2u) / 100u) - floor((205u - 2u) / 100u)
echo "code = $&code"
echo "error_lsb = $&error"
echo "eoc_periods = $&periods"
.endc
.end
