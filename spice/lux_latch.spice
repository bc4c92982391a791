* lux_latch: StrongARM latch with a PMOS input pair and a NOR SR latch behind it
.subckt lux_latch INP INN CLK Q QB VDD VSS

* clocked tail
* Small on purpose: the latch has half a period to decide, and a gentle tail keeps the kickback slow.
xtail tail CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, four 5/1.5 fingers a side
* 30 um2 a side gives 1.5 mV of pair offset sigma, which leaves room in the 2 mV budget
xinp1 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp2 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp3 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinp4 dp INP tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn1 dn INN tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn2 dn INN tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn3 dn INN tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xinn4 dn INN tail VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled PMOS, two 2/1 fingers a side
* Their threshold mismatch is divided by the gain that the pair builds on dp and dn before they turn on.
xlpp1 op on dp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp2 op on dp VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn1 on op dn VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn2 on op dn VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled NMOS, small since they act once the decision is made
xlnp op on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn on op VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VSS while CLK is high
* Long, to keep their leakage off the high nodes at ff_hot. Half a period is plenty to discharge them.
xrdp dp CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn dn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrop op CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron on CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR SR latch
* INP above INN starves the INP side, so on rises and sets Q. Both inputs low during the reset hold the decision.
* L = 0.5 um cuts the leakage of minimum-length gates by an order of magnitude at ff_hot, and speed is no issue.
xqn1 Q op VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqp1 qs op VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 Q QB qs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 QB on VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 bs on VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbp2 QB Q bs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends lux_latch
