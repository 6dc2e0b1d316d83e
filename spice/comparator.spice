* Hogbit comparator with preamp, StrongARM and NAND set/reset latch

* Latch clock, as the core forms it and every comparator bench drives it: high while clock_b
* and enable_n are both low
.subckt latch_clock clock_b enable_n latch_clk vdd vss
xgate clock_b enable_n vss vss vdd vdd latch_gate sky130_fd_sc_hd__nor2_1
xbuffer latch_gate vss vss vdd vdd latch_clk sky130_fd_sc_hd__buf_2
cw_latch latch_clk vss 10f
.ends

.subckt comparator top_p top_n latch_clk comp vdd vss
xpre top_p top_n pre_p pre_n vdd vss preamp
xarm pre_p pre_n arm_p arm_n latch_clk vdd vss strongarm

* Two inverters a side keep the NAND latch off the StrongARM outputs. Driven directly, the NAND whose
* output is about to switch adds Miller charge to its side only, which favours the previous decision.
xisolate_n arm_n vss vss vdd vdd arm_n_inv sky130_fd_sc_hd__inv_1
xdrive_n arm_n_inv vss vss vdd vdd set_n sky130_fd_sc_hd__inv_1
xisolate_p arm_p vss vss vdd vdd arm_p_inv sky130_fd_sc_hd__inv_1
xdrive_p arm_p_inv vss vss vdd vdd reset_n sky130_fd_sc_hd__inv_1

* arm_n falls when top_p is higher and sets comp. Both rest high, so comp holds from one evaluation
* to the next.
xset set_n comp_b vss vss vdd vdd comp sky130_fd_sc_hd__nand2_1
xreset reset_n comp vss vss vdd vdd comp_b sky130_fd_sc_hd__nand2_1
.ends
