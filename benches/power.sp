power: lux_adc from power-up, two stack voltages from 1 MOhm in parallel with 4 pF, logic on transistors
.include $ROOT/benches/converter.inc
.include $ROOT/benches/logic_cells.inc
.include $ROOT/benches/untrimmed.inc

xsar clk rst_n vdd vdd zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0 trim_g1 trim_g2 trim_g3
+ cmp rst_fg sample halfn dacn0 dacn1 dacn2 dacn3 dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4
+ trimn5 gain0 gain1 gain2 gain3 bias_en latch_clk d0 d1 d2 d3 d4 d5 d6 d7 eoc vdd_logic 0 lux_sar
.param logic_transistors = 1
.csparam logic_transistors = {logic_transistors}

.include $ROOT/benches/conversion.inc
.end
