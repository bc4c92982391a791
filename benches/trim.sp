trim: lux_adc converting once from power-up with ZERO and both trim codes set, logic co-simulated
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic_cosim.inc

xsar clk rst_n vdd vdd zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0 trim_g1 trim_g2 trim_g3
+ cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4
+ trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd_logic 0 lux_sar_cosim

* static trim pins, each bit 0 or 1 from the run's parameters
vzero zero 0 {zero * vdd}
vtrim_os0 trim_os0 0 {os0 * vdd}
vtrim_os1 trim_os1 0 {os1 * vdd}
vtrim_os2 trim_os2 0 {os2 * vdd}
vtrim_os3 trim_os3 0 {os3 * vdd}
vtrim_os4 trim_os4 0 {os4 * vdd}
vtrim_os5 trim_os5 0 {os5 * vdd}
vtrim_g0 trim_g0 0 {g0 * vdd}
vtrim_g1 trim_g1 0 {g1 * vdd}
vtrim_g2 trim_g2 0 {g2 * vdd}
vtrim_g3 trim_g3 0 {g3 * vdd}

* input from 1 MOhm in parallel with 4 pF
vin in_source 0 {level}
rin in_source in 1meg
cin in 0 4p

.control
set num_threads=1
tran 10u 1.25m

let half = vsupply / 2
let teoc = -1
meas tran teoc when v(eoc)=$&half rise=1
if teoc < 0
  echo "trim: EOC did not rise"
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
echo "code = $&code"
.endc
.end
