* Behavioural stand-ins for the threshold searches: the comparator sets comp above top_p - top_n = flip,
* and its StrongARM outputs fall on that side once latch_clk is high
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
bx x vgnd v = v(vpwr, vgnd)*0.5*(1 + tanh((v(a, vgnd) - v(vpwr, vgnd)/2)/0.02))
.ends
.subckt sky130_fd_sc_hd__inv_1 a vgnd vnb vpb vpwr y
by y vgnd v = v(vpwr, vgnd)*0.5*(1 - tanh((v(a, vgnd) - v(vpwr, vgnd)/2)/0.02))
.ends
.subckt latch_clock clock_b enable_n latch_clk vdd vss
bclock latch_clk vss v = v(vdd, vss)*0.25*(1 - tanh((v(clock_b, vss) - v(vdd, vss)/2)/0.02))
+ *(1 - tanh((v(enable_n, vss) - v(vdd, vss)/2)/0.02))
.ends
.subckt comparator top_p top_n latch_clk comp vdd vss
bside side vss v = tanh((v(top_p, top_n) - {flip})/1e-6)
bevaluate evaluate vss v = 0.5*(1 + tanh((v(latch_clk, vss) - v(vdd, vss)/2)/0.02))
barm_p arm_p vss v = v(vdd, vss)*(1 - 0.5*v(evaluate)*(1 - v(side)))
barm_n arm_n vss v = v(vdd, vss)*(1 - 0.5*v(evaluate)*(1 + v(side)))
bcomp comp vss v = v(vdd, vss)*0.5*(1 + v(side))
.ends
