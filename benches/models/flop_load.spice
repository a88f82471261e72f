* ----------------------------------------------------------------------------
* flop_load.spice    Four kit flip-flops standing in for the clock tree
* ----------------------------------------------------------------------------
* Each flip-flop toggles through a kit inverter, so its internal nodes switch
* at half the clock rate as they would in use.

.subckt flop_load clk vdd vss
xff0  clk d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
xinv0 q0  vss vss vdd vdd d0    sky130_fd_sc_hd__inv_1
xff1  clk d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xinv1 q1  vss vss vdd vdd d1    sky130_fd_sc_hd__inv_1
xff2  clk d2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
xinv2 q2  vss vss vdd vdd d2    sky130_fd_sc_hd__inv_1
xff3  clk d3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
xinv3 q3  vss vss vdd vdd d3    sky130_fd_sc_hd__inv_1
.ends flop_load
