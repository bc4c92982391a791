* lux_sar co-simulated: the d_cosim model and the step control around the clock whose first rising edge is
* first_edge
.model lux_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/lux_sar_cosim.vvp"]

* Icarus runs ahead to each time step that ngspice takes and cannot go back. A step that ngspice rejects
* after the logic has moved is a time reversal, and the run fails. Breakpoints 1 us, 100 ns, 10 ns and 1 ns
* ahead of every clock edge bring the step down before the kit cells at the pins switch. Gear integration
* keeps the codes of the transistor runs at ff_hot, where the trapezoidal rule moved two of them by one.
.options klu method=gear reltol=1e-3
vsteps steps 0 pulse(0 1 {first_edge - 1u} 0.9u 0.009u 0.09u 50u)
rsteps steps 0 1meg

* The logic leaves its power-down levels a few cell delays into the run, which the first step must not pass.
vwake wake_steps 0 pwl(0 0 0.5n 1 1n 0 2n 1 4n 0 8n 1 16n 0)
rwake wake_steps 0 1meg
