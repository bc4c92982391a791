* lux_bias: NMOS and PMOS mirrors from IBIAS, VR from a diode-connected pair replica on a self-cascode
.subckt lux_bias IBIAS VBN VBP VR VDD VSS

* NMOS diode, three units of 33 nA
Xdiode1 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode2 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode3 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate tie
* IBIAS and VBN are separate pins, so an always-on nfet closes the diode. It carries no DC current.
Xtie IBIAS VDD VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS mirror into the PMOS diode, 100 nA
Xbranch1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbranch2 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbranch3 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diode, the unit of the preamp's current sources
Xpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VR feed, 100 nA
Xfeed VR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VR generator
* The bottom device is the weaker one on purpose. The self-cascode node sits near UT ln(1 + S_replica/S_bottom)
* in weak inversion, so a wider bottom would give less than 20 mV. With S_replica/S_bottom = 10 it gives 85 to
* 120 mV, and the replica at 6.5 times the pair's current density adds the last 60 to 80 mV of tail V_DS.
Xreplica VR VR middle VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbottom middle VR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling
* Kept small, since the reset recharge is limited by the 100 nA feed and the replica's gm, not by this capacitor.
Xdecouple VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lux_bias
