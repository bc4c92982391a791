* step control for lux_sar on the kit's transistors, around the clock whose first rising edge is first_edge
* The kit's cell netlists carry no parasitics, so their inner nodes are a fraction of a femtofarad, and the
* charge tolerance must suit such nodes. At 1e-15 C, a tenth of the default, the power bench reads within
* 0.01 % of 1e-16 C in 40 % fewer time points, and at the default it reads 1.5 % high. Device bypass would
* save another fifth, but it lost a bit of one conversion at ss_cold. Breakpoints 1 us, 100 ns, 10 ns and 1 ns
* ahead of every clock edge shrink the step before the edge, and eight more from 0.5 to 8 ns after it keep it
* short while the flip-flops switch. Entering an edge from a long step, or leaving it with a step that a loose
* truncation tolerance lets grow, the integrator flips the flip-flops' latches on the wrong edge. At trtol's
* default of 7 that still happened in one of the four parts at tt, so we run at trtol=2. make cosim_check
* compares the codes and EOC times of these runs with the co-simulated view's at the three corners. The
* default sparse solver, not KLU: the cells' floating inner nodes leave the matrix badly conditioned, and with
* KLU Newton took about 28 iterations a time point in the powerdown run and slowed to steps of a few ns after
* a clock edge, against about 3 with the default solver.
.options method=gear reltol=1e-3 chgtol=1e-15 trtol=2
vsteps steps 0 pulse(0 1 {first_edge - 1u} 0.9u 0.009u 0.09u 50u)
rsteps steps 0 1meg
vafter1 after1 0 pulse(0 1 {first_edge + 0.5n} 1n 1.5n 3n 50u)
rafter1 after1 0 1meg
vafter2 after2 0 pulse(0 1 {first_edge + 1n} 1n 2n 4n 50u)
rafter2 after2 0 1meg
