single: one conversion on request, from power-down and back to it, logic on transistors
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/spice/lux_adc.spice
.include $ROOT/benches/modes.inc
.include $ROOT/benches/logic_cells.inc
.include $ROOT/benches/untrimmed.inc

vadc vdd vdd_adc 0
xadc vdd_adc 0 vref ibias in clk rst_n en start zero trim_os0 trim_os1 trim_os2 trim_os3 trim_os4 trim_os5 trim_g0
+ trim_g1 trim_g2 trim_g3 d0 d1 d2 d3 d4 d5 d6 d7 eoc lux_adc
.param logic_transistors = 1
.csparam logic_transistors = {logic_transistors}

.include $ROOT/benches/single.inc
.end
