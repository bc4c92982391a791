* lux_plate: plate inverters on VREF, the input plate's break-before-make switches, and the gain trim plates' switches
.subckt lux_plate SAMPLE HALFN DACN0 DACN1 DACN2 DACN3 DACN4 DACN5 DACN6 DACN7 TRIMN0 TRIMN1 TRIMN2 TRIMN3 TRIMN4
+ TRIMN5 GAIN0 GAIN1 GAIN2 GAIN3 IN PIN PH PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PT0 PT1 PT2 PT3 PT4 PT5 PG0 PG1 PG2 PG3
+ VREF VDD VSS

* plate inverters on VREF
* One size serves every bit. The 1/0.5 PMOS settles PB7 (3.1 pF to the gate, 4.1 pF with its wiring at ss_cold
* in the extracted core) to 0.1 mV in 2.9 us at ss_cold and 1.2 us at tt, in the plate bench.
* The PMOS wells sit on VREF, so a VDD-level high input holds each PMOS off by VDD - VREF.
xphp PH HALFN VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphn PH HALFN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb0p PB0 DACN0 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb0n PB0 DACN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb1p PB1 DACN1 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb1n PB1 DACN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb2p PB2 DACN2 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb2n PB2 DACN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb3p PB3 DACN3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb3n PB3 DACN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb4p PB4 DACN4 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb4n PB4 DACN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb5p PB5 DACN5 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb5n PB5 DACN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb6p PB6 DACN6 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb6n PB6 DACN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpb7p PB7 DACN7 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb7n PB7 DACN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* offset trim plates on VREF
* The DAC's size serves, since PT5, the largest, carries 16 units against PB7's 128.
xpt0p PT0 TRIMN0 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt0n PT0 TRIMN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt1p PT1 TRIMN1 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt1n PT1 TRIMN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt2p PT2 TRIMN2 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt2n PT2 TRIMN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt3p PT3 TRIMN3 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt3n PT3 TRIMN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt4p PT4 TRIMN4 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt4n PT4 TRIMN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpt5p PT5 TRIMN5 VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt5n PT5 TRIMN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input plate switches
* Near 0.9 V at ss_cold both gate devices are in weak inversion. With the PMOS well on IN rather than VDD
* the PMOS loses its body effect, which cuts the worst on-resistance from about 250 to 55 kOhm, a time
* constant of 0.4 us on the 7.3 pF that PIN carries at ss_cold in the extracted core. The well stays
* reverse-biased, since PIN never rises above IN.
* short channels for drive, the NMOS for the bottom of the range and the PMOS for the top
xtgn IN tn PIN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtgp IN tp PIN IN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Long, because its leakage while off loads IN through the source's 1 MOhm during sampling
xgnd PIN gn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n-well of xtgp to the substrate
* The well is taken as 9 x 2 um, which holds the device and its n-tap with the 0.18 um enclosures of
* diff/tap.8 and diff/tap.10. It adds 9 to 15 fF to IN and leaks about 0.35 pA at ff_hot.
xtgpwell VSS IN sky130_fd_pr__model__parasitic__diode_pd2nw area=18 perim=22

* gain trim plates
* Each plate follows PIN through a transmission gate while its GAIN is high, and a grounding NMOS holds it on
* VSS while GAIN is low. GAIN is static, so the two need no break-before-make. The PMOS wells sit on IN as the
* input gate's does, since neither PIN nor a plate ever rises above IN.
* The gate's worst on-resistance, 1.3 MOhm near 0.9 V at ss_cold, gives PG3's 8 units (about 0.2 pF with
* their route) a time constant of 0.25 us, so the plate settles well inside a period.
* The NMOS are long, like xgnd, because while PIN sits on IN during sampling an off gate or an off grounding
* NMOS loads IN through the source's 1 MOhm. Each leaks under 2 pA at ff_hot, and the four move IN by
* 0.002 LSB.
xg0bp g0b GAIN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg0bn g0b GAIN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg0n PIN GAIN0 PG0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0p PIN g0b PG0 IN sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg0gnd PG0 g0b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1bp g1b GAIN1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg1bn g1b GAIN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg1n PIN GAIN1 PG1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p PIN g1b PG1 IN sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg1gnd PG1 g1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2bp g2b GAIN2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg2bn g2b GAIN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg2n PIN GAIN2 PG2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p PIN g2b PG2 IN sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg2gnd PG2 g2b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3bp g3b GAIN3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xg3bn g3b GAIN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xg3n PIN GAIN3 PG3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p PIN g3b PG3 IN sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xg3gnd PG3 g3b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n-well of the four gain PMOS to the substrate
* One well, taken as 8 x 3 um, holds the four devices and their n-tap with xtgp's enclosures.
xgwell VSS IN sky130_fd_pr__model__parasitic__diode_pd2nw area=24 perim=22

* sample inverter
* The logic uses L = 0.5 um, which cuts its leakage at ff_hot from about 75 nA to under 0.1 nA.
xsbp sb SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbn sb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate side, enabled once the grounding NMOS is off
xap1 as1 sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xap2 a gn_late as1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xan1 a sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xan2 a gn_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpp tp a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtpn tp a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtnp tn tp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtnn tn tp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ground side, enabled once tn, the last gate of the pair to turn off, is low
xgp1 gs1 SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 g tn_late gs1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 g SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 g tn_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgmp gm g VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgmn gm g VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgnp gn gm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnn gn gm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dead time
* Two slow inverters in each feedback path keep a gap of a few gate delays between the gate and the
* grounding NMOS, without slowing the edges that drive the switches.
xdg1p gn_bar gn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdg1n gn_bar gn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdg2p gn_late gn_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdg2n gn_late gn_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdt1p tn_bar tn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdt1n tn_bar tn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdt2p tn_late tn_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdt2n tn_late tn_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lux_plate
