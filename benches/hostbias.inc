* bias current from the host's PMOS mirror, on supplies of its own
* In power-down IBIAS's path opens, and the mirror's output then rises to its supply and stops, as a
* host's source would. An ideal source there would drive the pin to some 100 V.
vhostref hostref 0 {vdd}
ireference reference 0 100n
xhostdiode reference reference hostref hostref sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vhostbias hostbias 0 {vdd}
xhostmirror ibias reference hostbias hostbias sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
cibias ibias 0 1p
