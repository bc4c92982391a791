* lux_bias: NMOS and PMOS mirrors from IBIAS, VR from a diode-connected pair replica on a self-cascode
.subckt lux_bias EN IBIAS VBN VBP VR VDD VSS

* enable inverter
* Long channels, since it switches once a conversion and its leakage counts in power-down.
Xenbp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xenbn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS diode, three units of 33 nA
Xdiode1 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode2 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdiode3 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate tie
* IBIAS and VBN are separate pins, so an nfet closes the diode. It carries no DC current. With EN low it
* opens, and IBIAS's path ends there. The host's source then rises to its own supply and stops.
Xtie IBIAS EN VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
* VBN to VSS turns off every NMOS unit (the preamp's tail among them), VBP and the feed's gate to VDD turn
* off the PMOS sources and the VR feed. Minimum width and 1 um length: they only hold nodes that nothing
* drives, and their off leakage sits on the mirrors while the converter runs.
Xoffvbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xoffvbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xofffeed feedgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VR held at VDD in power-down
* VR and the gates behind the reset switches hold about 23 pF. Left at VSS, the 100 nA feed would need
* 160 us to bring them back to VR, longer than the reset phase after a wake. From VDD the replica pulls
* them down in strong inversion and settles them within a few tens of us. The replica's own path opens
* at the bottom, so the pull-up draws nothing.
Xoffvr VR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NMOS mirror into the VR feed's PMOS diode, 100 nA
* VR has a mirror of its own, since the cascode below takes its gate from VR, and one mirror for both would
* leave a state in which no current flows.
Xfeedbranch1 feedgate VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeedbranch2 feedgate VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeedbranch3 feedgate VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfeeddiode feedgate feedgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VR feed, 100 nA
Xfeed VR feedgate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascoded NMOS mirror into the PMOS diode, 100 nA
* The units lose about 1 % of current for each 0.1 V less V_DS, at every length from 8 to 20 um. Without the
* cascode their V_DS would be VDD less the PMOS diode's V_SG, which moves 0.36 V over the supply range and would
* move the diodes' share from 0.153 to 0.176 at ff, 85 C. The cascode has about a pair half's current density
* and its gate on VR, so it holds the units within 7 mV of the tail's V_DS, and the two mirrors keep their ratio.
Xbranch1 cascode VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbranch2 cascode VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbranch3 cascode VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode1 VBP VR cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcascode2 VBP VR cascode VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS diode, the unit of the preamp's current sources
* It is 11 % narrower than a source unit, so that the sources carry 2.13 times the branch and leave the diodes
* 15 % of each half. With the branch at the tail's V_DS, equal widths would leave them 20 %.
Xpdiode VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.78 l=20 ad=0.52 as=0.52 pd=4.14 ps=4.14

* VR generator
* The bottom device is the weaker one on purpose. The self-cascode node sits near UT ln(1 + S_replica/S_bottom)
* in weak inversion, so a wider bottom would give less than 20 mV. With S_replica/S_bottom = 10 it gives 85 to
* 120 mV, and the replica at 6.5 times the pair's current density adds the last 60 to 80 mV of tail V_DS.
Xreplica VR VR middle VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbottom middle VR sink VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Wide and short, so that it adds under 0.1 mV to VR.
Xsink sink EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decoupling
* Kept small, since the reset recharge is limited by the 100 nA feed and the replica's gm, not by this capacitor.
Xdecouple VR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lux_bias
