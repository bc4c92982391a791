* wiring on PB7, PB2 and the terminating unit, in the forms an extraction writes
.subckt lux_pair DA DD FGA FGD TAIL VSS
C1 FGA VSS 1p
XPA DA FGA TAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=2
.ends lux_pair

.SUBCKT LUX_FGCORE PIN PH PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7
+ PG0 PG1 PG2 PG3 PT0 PT1 PT2 PT3 PT4 PT5 RST VR DA DD TAIL VSS
XPA DA FGA TAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=2
XRA FGA RST VR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
X.array/cin FGA PIN sky130_fd_pr__cap_mim_m3_1
+ W = 3 L = 3
+ M = 248
X.array/g3 FGA PG3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
X.array/b7 FGA PB7 SKY130_FD_PR__CAP_MIM_M3_1 w=3 l=3 m=128
X.array/b6 FGA PB6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
X.array/b5 FGA PB5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=32
X.array/b4 FGA PB4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
X.array/b3 FGA PB3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
X.array/b2_0 FGA PB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
X.array/b2_1 PB2 FGA sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
X.array/b1 FGA PB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
X.array/b0 FGA PB0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X.array/term FGA VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=1
X.half FGA PH sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.075
X.array/g2 FGA PG2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
X.array/g1 FGA PG1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
X.array/g0 FGA PG0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XPD DD FGD TAIL VSS sky130_fd_pr__nfet_01v8 W=16 L=2
XRD FGD RST VR VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5
X.dummy/all FGD VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=488
X.dummy/t5 FGD PT5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
X.dummy/t4 FGD PT4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
X.dummy/t3 FGD PT3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
X.dummy/t2 FGD PT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
X.dummy/t1 FGD PT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X.dummy/t0 FGD PT0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.075

* 0.2 unit on PB7, split over two pieces of the gate
C.wire/0 FGA PB7 2.969f
C.wire/1 FGA__1 PB7 1e-15
* 0.075 unit on PB2 and 0.05 unit on the terminating unit
C.wire/2 PB2 FGA 0.001488375p
C.wire/3 FGA VSS 0.99225FF
* couplings that stay out of the figures
C.wire/4 FGD VSS 5f
C.wire/5 FGA FGD 0.3f
C.wire/6 FGA RST 200a ; inline comment
.ENDS
