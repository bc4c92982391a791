* gate renamed
.subckt lux_fgcore PIN PH PB0 PB1 PB2 PB3 PB4 PB5 PB6 PB7 PG0 PG1 PG2 PG3 PT0 PT1 PT2 PT3 PT4 PT5 RST VR DA DD TAIL VSS
xpa DA fg_a TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=2
xpd DD fgd TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=2
xra fg_a RST VR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xrd fgd RST VR VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
xcin fg_a PIN sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=248
xcg3 fg_a PG3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xcb7 fg_a PB7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=128
xcb6 fg_a PB6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=64
xcb5 fg_a PB5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=32
xcb4 fg_a PB4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xcb3 fg_a PB3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xcb2 fg_a PB2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xcb1 fg_a PB1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcb0 fg_a PB0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1
xcterm fg_a VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xchalf fg_a PH sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.075
xcg2 fg_a PG2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xcg1 fg_a PG1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xcg0 fg_a PG0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy fgd VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=488
xct5 fgd PT5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=16
xct4 fgd PT4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=8
xct3 fgd PT3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=4
xct2 fgd PT2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=2
xct1 fgd PT1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xct0 fgd PT0 sky130_fd_pr__cap_mim_m3_1 w=2.08 l=2.075
.ends lux_fgcore
