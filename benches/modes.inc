* lux_adc's surroundings in the mode benches: supplies, a host's bias mirror, clock, reset and registers
* Each deck wires the IP to vdd, vref and ibias, and drives en_source and start_source.

* supplies and reference
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 100

.include $ROOT/benches/hostbias.inc

* clock, reset, EN and START
* CLK rises at 2 us and every 100 us after while clk_run is high, and each deck drives clk_run, rst_source,
* en_source and start_source. RST_N is released at 1 us in every deck, so the first sequencer edge after the
* reset comes at 202 us.
vclk clk_free 0 pulse(0 {vdd} 2u 5n 5n 49.995u 100u)
bclk clk_source 0 v = v(clk_free) * v(clk_run)
rclk clk_source clk 1k
rrst rst_source rst_n 1k
ren en_source en 1k
rstart start_source start 1k

* the host's registers; each deck adds the step control of its logic's view
.param first_edge = 2u
.include $ROOT/benches/host.inc

.csparam vsupply={vdd}
.csparam vreference={vref}
