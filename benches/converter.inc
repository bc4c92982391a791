* lux_adc's front end and logic as lux_adc wires them, with the bench's supplies, bias, clock, reset and the
* host's registers
* Each deck instantiates the logic as xsar, on transistors (lux_sar) or co-simulated (lux_sar_cosim), with
* EN and START tied high, and drives ZERO and the trim codes on the nets zero, trim_os0 to trim_os5 and
* trim_g0 to trim_g3. The two halves have an ammeter each, so that the logic's share can be read apart.
.include $ROOT/spice/lux_frontend.spice

xfront vdd_frontend vdd_frontend 0 vref ibias bias_en in latch_clk rst_fg sample halfn dacn0 dacn1 dacn2 dacn3
+ dacn4 dacn5 dacn6 dacn7 trimn0 trimn1 trimn2 trimn3 trimn4 trimn5 gain0 gain1 gain2 gain3 cmp lux_frontend

* supplies and bias
vdd vdd 0 {vdd}
vfrontend vdd vdd_frontend 0
vlogic vdd vdd_logic 0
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

* the host's registers; each deck adds the step control of its logic's view
.param first_edge = 50u
.include $ROOT/benches/host.inc

* tight_steps = 1 sets trtol=0.5 and a charge tolerance of 1e-16 C, the setting that the first conversions were
* signed off with, for make steps
.param tight_steps = 0
.csparam tight_steps = {tight_steps}

* The StrongARM's SR stage has a balanced operating point half-way between the rails, so it starts set.
.ic v(cmp)=0 v(xfront.cmpb)={vdd}

.csparam vsupply={vdd}
.save v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vdd) i(vref) i(vlogic)
.save v(rst_fg) v(xfront.vr) v(xfront.xcore.fga) v(xfront.xcore.fgd)
