* lux_adc with the bench's supplies, bias, clock, reset and the host's registers
.include $ROOT/spice/lux_frontend.spice
.include $ROOT/spice/lux_adc.spice

xadc vdd 0 vref ibias in clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 eoc lux_adc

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

* the host's registers on D and EOC, on their own supply
* Only their input load matters here, so their clock is held low and they never toggle.
vhost host 0 {vdd}
xhost0 0 d0 0 0 host host q0 sky130_fd_sc_hd__dfxtp_1
xhost1 0 d1 0 0 host host q1 sky130_fd_sc_hd__dfxtp_1
xhost2 0 d2 0 0 host host q2 sky130_fd_sc_hd__dfxtp_1
xhost3 0 d3 0 0 host host q3 sky130_fd_sc_hd__dfxtp_1
xhost4 0 d4 0 0 host host q4 sky130_fd_sc_hd__dfxtp_1
xhost5 0 d5 0 0 host host q5 sky130_fd_sc_hd__dfxtp_1
xhost6 0 d6 0 0 host host q6 sky130_fd_sc_hd__dfxtp_1
xhost7 0 d7 0 0 host host q7 sky130_fd_sc_hd__dfxtp_1
xhost8 0 eoc 0 0 host host q8 sky130_fd_sc_hd__dfxtp_1

* step control for the kit's flip-flops
* Their netlists carry no parasitics, so their inner nodes are a fraction of a femtofarad. The charge
* tolerance must suit such nodes. Breakpoints 1 us, 100 ns, 10 ns and 1 ns ahead of every clock edge shrink
* the step before the edge, and eight more from 0.5 to 8 ns after it keep it short while the flip-flops
* switch. Entering an edge from a long step, or leaving it with a step that a loose truncation tolerance
* lets grow, the integrator flips their latches on the wrong edge. At trtol's default of 7 that still
* happened in one of the four parts at tt, so we run at trtol=2, which make steps compares with trtol=0.5
* at the three corners.
.options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=2
vsteps steps 0 pulse(0 1 49u 0.9u 0.009u 0.09u 50u)
rsteps steps 0 1meg
vafter1 after1 0 pulse(0 1 50.0005u 1n 1.5n 3n 50u)
rafter1 after1 0 1meg
vafter2 after2 0 pulse(0 1 50.001u 1n 2n 4n 50u)
rafter2 after2 0 1meg

* tight_steps = 1 sets trtol=0.5, the setting that the first conversions were signed off with
.param tight_steps = 0
.csparam tight_steps = {tight_steps}

* The StrongARM's SR stage has a balanced operating point half-way between the rails, so it starts set.
.ic v(xadc.cmp)=0 v(xadc.xfront.cmpb)={vdd}

.csparam vsupply={vdd}
.save v(eoc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(xadc.rst_fg) v(xadc.xfront.vr) v(xadc.xfront.xcore.fga) v(xadc.xfront.xcore.fgd)
