* lux_preamp: NMOS tail sink and split PMOS loads (long current source beside a diode) for the floating-gate pair
.subckt lux_preamp DA DD TAIL VBN VBP VDD VSS

* tail sink, 15 units of the bias diode
* Each unit carries 33 nA, so the tail is 0.5 uA. At its 0.15 V of V_DS a unit runs about 3 % below the
* diode, and the count of 15 already allows for that.
Xtail1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail7 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail8 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail10 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail11 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail12 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail13 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail14 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtail15 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current sources, two units of the VBP diode a side
* 40 um2 a unit in strong inversion matches the current to about 1 %. A source error comes back about six times
* larger in the diode's share, since the diode only carries what the source leaves.
Xsourcea1 DA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsourcea2 DA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsourced1 DD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsourced2 DD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diodes, about 15 % of each half
* 8/1 puts the outputs near 0.62 V at ss_cold for the latch's PMOS inputs, and leaves 0.18 V over TAIL at the
* MSB trial. Shorter or narrower diodes gain a little and lose that headroom.
Xdiodea DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdioded DD DD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* band limit, about 1 MHz together with the latch's input
Xbanda DA VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xbandd DD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends lux_preamp
