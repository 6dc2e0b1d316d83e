* cdac_array, extracted-style test array: MIM units of 10 fF at 2 fF/um2, one side only
.subckt cdac_array top_p top_n lsb_p lsb_n bp_p[11] bp_p[10] bp_p[9] bp_p[8] bp_p[7] bp_p[6]
+ bp_p[5] bp_p[4] bp_p[3] bp_p[2] bp_p[1] bp_p[0] lift_p vss
X0 top_p bp_p[11] sky130_fd_pr__cap_mim_m3_1 l=1 w=80
X1 top_p bp_p[10] sky130_fd_pr__cap_mim_m3_1 l=1 w=40
X2 top_p bp_p[9] sky130_fd_pr__cap_mim_m3_1 l=1 w=20
X3 top_p bp_p[8] sky130_fd_pr__cap_mim_m3_1 l=1 w=10
X4 top_p bp_p[7] sky130_fd_pr__cap_mim_m3_1 l=1 w=5
X5 top_p bp_p[6] sky130_fd_pr__cap_mim_m3_1 l=1 w=5
X6 top_p lsb_p sky130_fd_pr__cap_mim_m3_1 l=1 w=10
X7 lsb_p bp_p[5] sky130_fd_pr__cap_mim_m3_1 l=1 w=80
X8 lsb_p bp_p[4] sky130_fd_pr__cap_mim_m3_1 l=1 w=80
X9 lsb_p bp_p[3] sky130_fd_pr__cap_mim_m3_1 l=1 w=40
X10 lsb_p bp_p[2] sky130_fd_pr__cap_mim_m3_1 l=1 w=20
X11 lsb_p bp_p[1] sky130_fd_pr__cap_mim_m3_1 l=1 w=10
X12 lsb_p bp_p[0] sky130_fd_pr__cap_mim_m3_1 l=1 w=5
X13 lsb_p lift_p sky130_fd_pr__cap_mim_m3_1 l=1 w=75
X14 vss vss sky130_fd_pr__cap_mim_m3_1 l=1 w=5
Cw0 lsb_p untied_substrate 10f
Cw1 top_p untied_substrate 30f
Cw2 bp_p[5] top_p 0.5f
Cw3 bp_p[11] top_p 2f
Cw4 bp_p[9] lsb_p 1f
Cw5 top_p vss 4f
Rfloat0 net_1 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cdac_array
