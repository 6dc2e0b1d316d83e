// Sequencer ports as vectors for ngspice's d_cosim

module hogbit_cosim #(
  parameter int CAL_FIRST = 0,
  parameter int CAL_PAIRS_LOG2 = 4
) (
  input  logic [3:0]  pins_in,        // comp, cal_start, rst_n, clk
  output logic [28:0] controls,       // lift, comp_en, drive_en, convert, reset_top, dac_n, dac_p
  output logic [13:0] result          // cal_busy, valid, data
);

  // The d_cosim shim shifts an int mask, so no output vector may pass 32 bits

  logic reset_top, convert, drive_en, comp_en, lift, valid, cal_busy;
  logic [11:0] dac_p, dac_n, data;

  hogbit_sequencer #(
    .CAL_FIRST(CAL_FIRST),
    .CAL_PAIRS_LOG2(CAL_PAIRS_LOG2)
  ) sequencer (
    .clk(pins_in[0]),
    .rst_n(pins_in[1]),
    .cal_start(pins_in[2]),
    .comp(pins_in[3]),
    .reset_top(reset_top),
    .convert(convert),
    .drive_en(drive_en),
    .comp_en(comp_en),
    .lift(lift),
    .dac_p(dac_p),
    .dac_n(dac_n),
    .data(data),
    .valid(valid),
    .cal_busy(cal_busy)
  );

  assign controls = {lift, comp_en, drive_en, convert, reset_top, dac_n, dac_p};
  assign result   = {cal_busy, valid, data};

endmodule
