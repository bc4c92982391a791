* the host's registers on D and EOC, on their own supply
* Only their input load matters here, so their clock is held low and they never toggle.
vhost host 0 {vdd}
xhost0 0 d0 0 0 host host q0 sky130_fd_sc_hd__dfxtp_1
xhost1 0 d1 0 0 host host q1 sky130_fd_sc_hd__dfxtp_1
xhost2 0 d2 0 0 host host q2 sky130_fd_sc_hd__dfxtp_1
xhost3 0 d3 0 0 host host q3 sky130_fd_sc_hd__dfxtp_1
xhost4 0 d4 0 0 host host q4 sky130_fd_sc_hd__dfxtp_1
xhost5 0 d5 0 0 host host q5 sky130_fd_sc_hd__dfxtp_1
xhost6 0 d6 0 0 host host q6 sky130_fd_sc_hd__dfxtp_1
xhost7 0 d7 0 0 host host q7 sky130_fd_sc_hd__dfxtp_1
xhost8 0 eoc 0 0 host host q8 sky130_fd_sc_hd__dfxtp_1
