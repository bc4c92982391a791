* C_IN as one instance with mult
.subckt lux_fgcore PIN PH PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PG0 PG1 PG2 PG3 PT0 PT1 PT2 PT3 PT4 PT5 RST VR DA DD TAIL VSS
xpa DA fga TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=2
xpd DD fgd TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=2
xra fga RST VR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xrd fgd RST VR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xcin fga PIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 mult=248
xcg3 fga PG3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xcb7 fga PB7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128
xcb6 fga PB6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
xcb5 fga PB5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=32
xcb4 fga PB4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xcb3 fga PB3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xcb2 fga PB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xcb1 fga PB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcb0 fga PB0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xcterm fga VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xchalf fga PH sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.075
xcg2 fga PG2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xcg1 fga PG1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcg0 fga PG0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy fgd VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=488
xct5 fgd PT5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xct4 fgd PT4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xct3 fgd PT3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xct2 fgd PT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xct1 fgd PT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xct0 fgd PT0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.075
.ends lux_fgcore
