module hogbit_sequencer (clk,
    q);
 input clk;
 output q;

 wire _05_;
 wire \cycle[1] ;
 wire \weight[31] ;
 wire \weight[0] ;
 wire calibration_clock;

 sky130_fd_sc_hd__dfrtp_1 \cycle[1]$_DFF_PN0_  (.D(_05_),
    .Q(\cycle[1] ),
    .RESET_B(clk),
    .CLK(clk));
 sky130_fd_sc_hd__dfrtp_1 _12_ (.D(_05_),
    .Q(\weight[31] ),
    .RESET_B(clk),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _13_ (.A(\cycle[1] ),
    .Y(_05_));
 sky130_fd_sc_hd__buf_1 _14_ (.A(clk),
    .X(\weight[0] ));
 sky130_fd_sc_hd__dlclkp_1 \calibration_gate.gate.latch  (.GATE(_05_),
    .GCLK(calibration_clock),
    .CLK(clk));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
