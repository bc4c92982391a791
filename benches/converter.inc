* lux_adc with the bench's supplies, bias, clock, reset and the host's registers
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/spice/lux_adc.spice

xadc vdd 0 vref ibias in clk rst_n vdd vdd d0 d1 d2 d3 d4 d5 d6 d7 eoc lux_adc

* supplies and bias
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100
iibias vdd ibias 100n
ribias vdd ibias 1g
cibias ibias 0 1p

* clock and reset
* CLK rises at 50 us and every 100 us after; RST_N is released between two rising edges
vclk clk_source 0 pulse(0 {vdd} 50u 5n 5n 49.995u 100u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 40u 0 40.005u {vdd})
rrst rst_source rst_n 1k

* the host's registers and the step control
.param first_edge = 50u
.include $ROOT/benches/host.inc

* tight_steps = 1 sets trtol=0.5, the setting that the first conversions were signed off with
.param tight_steps = 0
.csparam tight_steps = {tight_steps}

* The StrongARM's SR stage has a balanced operating point half-way between the rails, so it starts set.
.ic v(xadc.cmp)=0 v(xadc.xfront.cmpb)={vdd}

.csparam vsupply={vdd}
.save v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xadc.rst_fg) v(xadc.xfront.vr) v(xadc.xfront.xcore.fga) v(xadc.xfront.xcore.fgd)
